lumba input offset in unity gain
.include spice/lumba_amp.spice
.param lp=0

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

* unity gain at 0.975 V from 1 kohm
VIN IN_S 0 0.975
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

.control
set num_threads=1
save v(vout)
op
let vos_mv = 1000*(v(vout) - 0.975)
print vos_mv
.endc
.end
