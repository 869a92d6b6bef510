lumba model block run: reference start-up, line charge and output switch
.include spice/lumba_amp.spice
.param lp=0
.param vwake=1.2

* supply
VDD VDDA 0 {vdd}

* sequencer outputs in wake order, each step long after the one before has settled
VPD PD_S 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
RPD PD_S PD 1k
VBE BE_S 0 pwl(0 0 300n 0 300.1n {vddd})
RBE BE_S BIAS_EN 1k
VCON CON_S 0 pwl(0 0 1.5u 0 1.5001u {vddd})
RCON CON_S CONNECT 1k
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S FULL 1k
VREL REL_S 0 pwl(0 0 2.5u 0 2.5001u {vddd})
RREL REL_S RELEASE 1k

* unity gain from 1 kohm
VIN IN_S 0 {vwake}
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

* line discharged, as after RST_N or a long sleep
.ic v(xdut.vbn_s)=0

.control
set num_threads=1
save v(bias_en) v(connect) v(release) v(xdut.vbn_m) v(xdut.vbn_s) v(xdut.amp_en) v(xdut.amp_en_b)
tran 0.1n 3u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata delays.txt v(bias_en) v(connect) v(release) v(xdut.vbn_m) v(xdut.vbn_s) v(xdut.amp_en) v(xdut.amp_en_b)
.endc
.end
