lumba model block run: slew of the awake buffer in unity gain
.include spice/lumba_amp.spice
.param lp=0
.param vlow=0.75 vhigh=1.2

* supply and controls in the ready state
VDD VDDA 0 {vdd}
VPD PD_S 0 0
RPD PD_S PD 1k
VBE BE_S 0 {vddd}
RBE BE_S BIAS_EN 1k
VCON CON_S 0 {vddd}
RCON CON_S CONNECT 1k
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S FULL 1k
VREL REL_S 0 {vddd}
RREL REL_S RELEASE 1k

* input step over the whole input range and back, from 1 kohm
VIN IN_S 0 pwl(0 {vlow} 0.5u {vlow} 0.501u {vhigh} 1.5u {vhigh} 1.501u {vlow})
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

.control
set num_threads=1
save v(in_s) v(vout)
tran 0.1n 2.5u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(in_s) v(vout)
.endc
.end
