CROSSINGS := ss_cold_rc_low,ff_hot_rc_high,ff_hot_low,ss_hot,ff_cold,sf_low_cold,sf_low_hot,sf_high_cold,sf_high_hot,fs_low_cold,fs_low_hot,fs_high_cold,fs_high_hot,ss_cold_vddd_high,ff_hot_vddd_low
CROSSING_BENCHES := startup loop dcgain wake supply
SWEEP_JOBS ?= 6

.PHONY: crossings hold-sensitivity

# one run of each block's bench at the crossings, recorded in doc/crossings.rst
crossings: seq seq-cells
	mkdir -p build/sweeps
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(SWEEP_JOBS) --out build/sweeps/crossings > build/sweeps/crossings.log 2>&1; \
	  status=$$?; cat build/sweeps/crossings.log; exit $$status

# settling against charge put on one held node just before the wake, for the held-error limits
HOLD_CHARGES := qcc=-2,-1,0,0.5,1,1.5,2 qvbn=-1,0.25,0.5,0.75,1 qmir=-2,-1,1,2
hold-sensitivity: seq
	mkdir -p build/sweeps
	for charge in $(HOLD_CHARGES); do \
	  node=$${charge%%=*}; \
	  signoff sim sweeps/hold.toml hold_sensitivity --corner tt,ss_cold,ff_hot --samples 0 -j $(SWEEP_JOBS) \
	    --at $$charge --out build/sweeps/hold_$$node > build/sweeps/hold_$$node.log 2>&1; \
	  status=$$?; cat build/sweeps/hold_$$node.log; test $$status -eq 0 || exit $$status; \
	done
