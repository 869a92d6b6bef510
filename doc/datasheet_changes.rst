.. placeholder until scripts/datasheet.py writes this file from a signoff run of signoff/lumba.toml with the low-power speed (make datasheet)

No signoff run of this revision has been made yet, so this table is not filled in. ``make test`` makes the run and ``make datasheet`` writes the table.
