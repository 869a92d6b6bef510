lumba loop gain in unity gain
.include spice/lumba_amp.spice
.param lp=0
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
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S FULL 1k

* input from 1 kohm, loop broken at the gate of INN
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP INN OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp
VPROBE INN OUT 0 ac 1
IPROBE 0 OUT 0 ac 0

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

.include benches/loop_gain.inc
.end
