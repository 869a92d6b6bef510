lumba_seq d_cosim smoke test

.param vdd=1.8
.param tclk=31.25n

vdd vdd 0 {vdd}

* clock, stopped just after the pd rise at 6 us and restarted at 7 us
vclk1 clk_mid 0 pulse(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk} 193)
vclk2 clk clk_mid pulse(0 {vdd} 7010n 100p 100p {tclk/2-100p} {tclk})

vrst rst_n 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 6000n 0 6000.1n {vdd} 7500n {vdd} 7500.1n 0)

* sequencer
* d_cosim takes each vector msb first, so pd is in[2] and ready is out[3]
abridge_in [pd rst_n clk] [pd_d rst_n_d clk_d] bridge_in
acosim [pd_d rst_n_d clk_d] [ready_d precharge_d release_d bias_en_d] seq
abridge_out [ready_d precharge_d release_d bias_en_d] [ready precharge release bias_en] bridge_out

.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model seq d_cosim(simulation="build/seq/lumba_seq_cosim.so" delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 0.1n 10u

* cold wake after reset, pd seen low on the third edge (572.5 ns)
meas tran seq_cold_bias when v(bias_en)=0.9 rise=1
meas tran seq_cold_precharge_on when v(precharge)=0.9 rise=1
meas tran seq_cold_precharge_off when v(precharge)=0.9 fall=1
meas tran seq_cold_release when v(release)=0.9 rise=1
meas tran seq_cold_ready when v(ready)=0.9 rise=1
meas tran seq_early_max max v(bias_en) from=0 to=560n

* pd rise at 6 us, no clock edge until 6010 ns and none after it
meas tran seq_off_bias when v(bias_en)=0.9 fall=1
meas tran seq_off_release when v(release)=0.9 fall=1
meas tran seq_off_ready when v(ready)=0.9 fall=1
meas tran seq_asleep_max max v(bias_en) from=6002n to=7500n
meas tran seq_asleep_release max v(release) from=6002n to=7500n
meas tran seq_asleep_ready max v(ready) from=6002n to=7500n

* warm wake, pd seen low at 7572.5 ns
meas tran seq_warm_bias when v(bias_en)=0.9 rise=2
meas tran seq_warm_release when v(release)=0.9 rise=2
meas tran seq_warm_ready when v(ready)=0.9 rise=2
meas tran seq_warm_precharge max v(precharge) from=6002n to=10u

* every check must pass on its own, so a measure that failed or never ran
* counts against the deck and not for it
let checks = 0
let passes = 0
let tol = 2n

let checks = checks + 1
if abs(seq_cold_bias - 572.5n) <= tol
  let passes = passes + 1
else
  echo seq_cold_bias wrong
end
let checks = checks + 1
if abs(seq_cold_precharge_on - 572.5n) <= tol
  let passes = passes + 1
else
  echo seq_cold_precharge_on wrong
end
let checks = checks + 1
if abs(seq_cold_precharge_off - 2572.5n) <= tol
  let passes = passes + 1
else
  echo seq_cold_precharge_off wrong
end
let checks = checks + 1
if abs(seq_cold_release - 2572.5n) <= tol
  let passes = passes + 1
else
  echo seq_cold_release wrong
end
let checks = checks + 1
if abs(seq_cold_ready - 5572.5n) <= tol
  let passes = passes + 1
else
  echo seq_cold_ready wrong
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
if seq_asleep_max < 0.1 & seq_asleep_release < 0.1 & seq_asleep_ready < 0.1
  let passes = passes + 1
else
  echo seq_asleep wrong
end
let checks = checks + 1
if abs(seq_warm_bias - 7572.5n) <= tol
  let passes = passes + 1
else
  echo seq_warm_bias wrong
end
let checks = checks + 1
if abs(seq_warm_release - 8072.5n) <= tol
  let passes = passes + 1
else
  echo seq_warm_release wrong
end
let checks = checks + 1
if abs(seq_warm_ready - 9072.5n) <= tol
  let passes = passes + 1
else
  echo seq_warm_ready wrong
end
let checks = checks + 1
if seq_warm_precharge < 0.1
  let passes = passes + 1
else
  echo seq_warm_precharge wrong
end

echo smoke_checks = $&checks
echo smoke_passes = $&passes
if passes = 14 & checks = 14
  echo smoke = pass
  quit 0
end
echo smoke = fail
quit 1
.endc

.end
