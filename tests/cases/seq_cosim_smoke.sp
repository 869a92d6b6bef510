lumba_seq d_cosim smoke test

.param vdd=1.8
.param tclk=31.25n

vdd vdd 0 {vdd}

* clock, stopped just after the pd rise at 6 us and restarted at 7.2 us,
* after the pd fall at 7 us
vclk1 clk_mid 0 pulse(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk} 193)
vclk2 clk clk_mid pulse(0 {vdd} 7210n 100p 100p {tclk/2-100p} {tclk})

* reset released at 10010 ns with pd low and lp raised in reset, so the last
* wake is at the low-power speed, and lp lowered again at 11 us, which that
* wake must ignore
vrst rst_n 0 pwl(0 0 200n 0 200.1n {vdd} 9500n {vdd} 9500.1n 0 10010n 0 10010.1n {vdd})
vpd pd 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 6000n 0 6000.1n {vdd} 7000n {vdd} 7000.1n 0)
vlp lp 0 pwl(0 0 9700n 0 9700.1n {vdd} 11000n {vdd} 11000.1n 0)

* sequencer
* d_cosim takes each vector msb first, so lp is in[3] and full is out[4]
abridge_in [lp pd rst_n clk] [lp_d pd_d rst_n_d clk_d] bridge_in
acosim [lp_d pd_d rst_n_d clk_d] [full_d ready_d release_d connect_d bias_en_d] seq
abridge_out [full_d ready_d release_d connect_d bias_en_d] [full ready release connect bias_en] bridge_out

.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model seq d_cosim(simulation="build/seq/lumba_seq_cosim.so" delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 0.1n 12.5u

* wake after reset, pd seen low on the second CLK rise after its fall (541.25 ns)
meas tran seq_reset_bias when v(bias_en)=0.9 rise=1
meas tran seq_reset_connect when v(connect)=0.9 rise=1
meas tran seq_reset_release when v(release)=0.9 rise=1
meas tran seq_reset_ready when v(ready)=0.9 rise=1
meas tran seq_early_max max v(bias_en) from=0 to=530n
meas tran seq_early_full max v(full) from=0 to=530n
meas tran seq_full_on when v(full)=0.9 rise=1

* pd rise at 6 us, then one more CLK edge at 6010 ns and none after it
meas tran seq_off_bias when v(bias_en)=0.9 fall=1
meas tran seq_off_connect when v(connect)=0.9 fall=1
meas tran seq_off_release when v(release)=0.9 fall=1
meas tran seq_off_ready when v(ready)=0.9 fall=1
meas tran seq_off_full when v(full)=0.9 fall=1
meas tran seq_asleep_bias max v(bias_en) from=6002n to=7230n
meas tran seq_asleep_connect max v(connect) from=6002n to=7230n
meas tran seq_asleep_release max v(release) from=6002n to=7230n
meas tran seq_asleep_ready max v(ready) from=6002n to=7230n

* pd fall with CLK stopped, counted from the restart at 7210 ns
meas tran seq_stopped_bias when v(bias_en)=0.9 rise=2
meas tran seq_stopped_connect when v(connect)=0.9 rise=2
meas tran seq_stopped_release when v(release)=0.9 rise=2
meas tran seq_stopped_ready when v(ready)=0.9 rise=2

* reset at 9.5 us while in READY
meas tran seq_reset_off_bias when v(bias_en)=0.9 fall=2
meas tran seq_reset_off_ready when v(ready)=0.9 fall=2
meas tran seq_reset_off_full when v(full)=0.9 fall=2

* low-power wake from the reset release, pd seen low on the second CLK rise
* after it (10053.75 ns) and READY after N2L = 64 cycles
meas tran seq_lp_bias when v(bias_en)=0.9 rise=3
meas tran seq_lp_ready when v(ready)=0.9 rise=3
meas tran seq_lp_full max v(full) from=9502n to=12.5u

* every check must pass on its own, so a measure that failed or never ran
* counts against the deck and not for it
let checks = 0
let passes = 0
let tol = 2n

let checks = checks + 1
if abs(seq_reset_bias - 541.25n) <= tol
  let passes = passes + 1
else
  echo seq_reset_bias wrong
end
let checks = checks + 1
if abs(seq_reset_connect - 791.25n) <= tol
  let passes = passes + 1
else
  echo seq_reset_connect wrong
end
let checks = checks + 1
if abs(seq_reset_release - 1041.25n) <= tol
  let passes = passes + 1
else
  echo seq_reset_release wrong
end
let checks = checks + 1
if abs(seq_reset_ready - 2041.25n) <= tol
  let passes = passes + 1
else
  echo seq_reset_ready wrong
end
let checks = checks + 1
if seq_early_max < 0.1
  let passes = passes + 1
else
  echo seq_early_max wrong
end
let checks = checks + 1
if seq_off_bias > 6000n & seq_off_bias < 6001n
  let passes = passes + 1
else
  echo seq_off_bias wrong
end
let checks = checks + 1
if seq_off_connect > 6000n & seq_off_connect < 6001n
  let passes = passes + 1
else
  echo seq_off_connect wrong
end
let checks = checks + 1
if seq_off_release > 6000n & seq_off_release < 6001n
  let passes = passes + 1
else
  echo seq_off_release wrong
end
let checks = checks + 1
if seq_off_ready > 6000n & seq_off_ready < 6001n
  let passes = passes + 1
else
  echo seq_off_ready wrong
end
let checks = checks + 1
if seq_asleep_bias < 0.1 & seq_asleep_connect < 0.1 & seq_asleep_release < 0.1 & seq_asleep_ready < 0.1
  let passes = passes + 1
else
  echo seq_asleep wrong
end
let checks = checks + 1
if abs(seq_stopped_bias - 7241.25n) <= tol
  let passes = passes + 1
else
  echo seq_stopped_bias wrong
end
let checks = checks + 1
if abs(seq_stopped_connect - 7491.25n) <= tol
  let passes = passes + 1
else
  echo seq_stopped_connect wrong
end
let checks = checks + 1
if abs(seq_stopped_release - 7741.25n) <= tol
  let passes = passes + 1
else
  echo seq_stopped_release wrong
end
let checks = checks + 1
if abs(seq_stopped_ready - 8741.25n) <= tol
  let passes = passes + 1
else
  echo seq_stopped_ready wrong
end
let checks = checks + 1
if seq_reset_off_bias > 9500n & seq_reset_off_bias < 9501n
  let passes = passes + 1
else
  echo seq_reset_off_bias wrong
end
let checks = checks + 1
if seq_reset_off_ready > 9500n & seq_reset_off_ready < 9501n
  let passes = passes + 1
else
  echo seq_reset_off_ready wrong
end
let checks = checks + 1
if seq_early_full < 0.1
  let passes = passes + 1
else
  echo seq_early_full wrong
end
let checks = checks + 1
if abs(seq_full_on - 541.25n) <= tol
  let passes = passes + 1
else
  echo seq_full_on wrong
end
let checks = checks + 1
if seq_off_full > 6000n & seq_off_full < 6001n
  let passes = passes + 1
else
  echo seq_off_full wrong
end
let checks = checks + 1
if seq_reset_off_full > 9500n & seq_reset_off_full < 9501n
  let passes = passes + 1
else
  echo seq_reset_off_full wrong
end
let checks = checks + 1
if abs(seq_lp_bias - 10053.75n) <= tol
  let passes = passes + 1
else
  echo seq_lp_bias wrong
end
let checks = checks + 1
if abs(seq_lp_ready - 12053.75n) <= tol
  let passes = passes + 1
else
  echo seq_lp_ready wrong
end
let checks = checks + 1
if seq_lp_full < 0.1
  let passes = passes + 1
else
  echo seq_lp_full wrong
end

echo smoke_checks = $&checks
echo smoke_passes = $&passes
if passes = 23 & checks = 23
  echo smoke = pass
  quit 0
end
echo smoke = fail
quit 1
.endc

.end
