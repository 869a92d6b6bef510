.PHONY: model

# block runs, the model in Icarus and the transistor wake, at tt
model: seq layout
	signoff sim signoff/lumba.toml model --corner tt
