CROSSINGS := ss_cold_rc_low,ff_hot_rc_high,ff_hot_low,ss_hot,ff_cold,sf_low_cold,sf_low_hot,sf_high_cold,sf_high_hot,fs_low_cold,fs_low_hot,fs_high_cold,fs_high_hot,ss_cold_vddd_high,ff_hot_vddd_low
SWEEP_JOBS ?= 6

.PHONY: crossings hold-sensitivity

# one run of each block's bench at the crossings, at each speed, recorded in
# doc/crossings.rst; the wakes that change speed are left out. A run whose rows
# miss goes on to the next, and a run that did not finish fails the target.
CROSSING_LOGS := full_ac.log lp_ac.log full_wake.log lp_wake.log full_supply.log startup.log
CROSSING_SIM = signoff sim sweeps/crossings.toml --corner $(CROSSINGS) --samples 0 -j $(SWEEP_JOBS)

crossings: seq seq-cells layout
	mkdir -p build/sweeps
	-$(CROSSING_SIM) loop dcgain --at lp=0 --out build/sweeps/full_ac > build/sweeps/full_ac.log 2>&1
	-$(CROSSING_SIM) loop dcgain --at lp=1 --out build/sweeps/lp_ac > build/sweeps/lp_ac.log 2>&1
	-$(CROSSING_SIM) wake --at lp=0 --at lphold=0 --out build/sweeps/full_wake > build/sweeps/full_wake.log 2>&1
	-$(CROSSING_SIM) wake --at lp=1 --at lphold=1 --out build/sweeps/lp_wake > build/sweeps/lp_wake.log 2>&1
	-$(CROSSING_SIM) supply --at lp=0 --out build/sweeps/full_supply > build/sweeps/full_supply.log 2>&1
	-$(CROSSING_SIM) startup --out build/sweeps/startup > build/sweeps/startup.log 2>&1
	@cd build/sweeps && grep -h '^row' $(CROSSING_LOGS) && \
	  ! grep -L '^Not a sign-off' $(CROSSING_LOGS) | sed 's/^/crossings: run did not finish: /' | grep .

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
