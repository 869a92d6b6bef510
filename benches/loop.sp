lumba loop gain in unity gain
.include spice/lumba_amp.spice
.param vcm=0.975

* supply and controls in the ready state
VDD VDDA 0 {vdd}
VPD PD_S 0 0
RPD PD_S PD 1k
VBE BE_S 0 {vdd}
RBE BE_S BIAS_EN 1k
VREL REL_S 0 {vdd}
RREL REL_S RELEASE 1k
VCON CON_S 0 {vdd}
RCON CON_S CONNECT 1k

* input from 1 kohm, loop broken by a series voltage probe at the gate of INN
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP INN OUT VOUT PD BIAS_EN CONNECT RELEASE lumba_amp
VPROBE INN OUT 0 ac 1

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

.control
set num_threads=1
save v(out) v(inn)
ac dec 50 1k 1g
let loop_db = db(-v(out)/v(inn))
let loop_deg = 180/pi*cph(-v(out)/v(inn))
meas ac ugb when loop_db=0
meas ac phase find loop_deg at=ugb
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase
print ugb_mhz pm_deg

* loop response for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
.endc
.end
