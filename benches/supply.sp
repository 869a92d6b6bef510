lumba supply current awake and asleep, sequencer as the kit's cells
.include spice/lumba_amp.spice
.include $ROOT/build/seq/lumba_seq_cells.spice
.param tclk=31.25n
.param lp=0

* supplies
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* 32 MHz clock running through sleep, reset, power-down from 10 us, speed set by lp
VCLK CLK_S 0 pulse(0 {vddd} 10n 100p 100p {tclk/2-100p} {tclk})
RCLK CLK_S CLK 100
CCLK CLK 0 2f
VRST RST_S 0 pwl(0 0 200n 0 201n {vddd})
RRST RST_S RST_N 1k
VPD PD_S 0 pwl(0 {vddd} 500n {vddd} 501n 0 10u 0 10.001u {vddd})
RPD PD_S PD 1k
VLP LP_S 0 {vddd*lp}
RLP LP_S LP 1k

* sequencer
XSEQ CLK RST_N PD LP BIAS_EN CONNECT RELEASE FULL READY VDDD 0 lumba_seq_cells
CREADY READY 0 5f

* input at mid range, load reset in sleep
VIN IN_S 0 0.975
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp
RL VOUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 20u 0 20.001u {vdd})
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.control
set num_threads=1
save i(VDD) i(VDDD) v(ready)
* The sequencer's leakage still falls through sleep, so this window reads high,
* VDDD 15.7 nA at ff_hot from 30 to 50 us against 12.5 nA from 60 to 95 us.
tran 1n 50u 0 20n
meas tran analog_active avg i(VDD) from=7u to=10u
meas tran digital_active avg i(VDDD) from=7u to=10u
meas tran analog_asleep avg i(VDD) from=30u to=50u
meas tran digital_asleep avg i(VDDD) from=30u to=50u
meas tran ready_high min v(ready) from=7u to=10u
let active_ua = -(analog_active + digital_active)*1e6
let sleep_na = -(analog_asleep + digital_asleep)*1e9
let vdda_active_ua = -analog_active*1e6
let vddd_active_ua = -digital_active*1e6
let vdda_sleep_na = -analog_asleep*1e9
let vddd_sleep_na = -digital_asleep*1e9
let ready_v = ready_high
print active_ua sleep_na vdda_active_ua vddd_active_ua vdda_sleep_na vddd_sleep_na ready_v
.endc
.end
