lumba operating point of every device in unity gain
.include spice/lumba_amp.spice

.param vcm=0.975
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

* unity gain at vcm from 1 kohm
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

.control
set num_threads=1
save v(out) i(vdd)
op
let out_v = v(out)
print out_v
let idd_ua = -1e6*i(vdd)
print idd_ua

* every mosfet, a table for each model
show m : id gm gds vgs vds vdsat
.endc
.end
