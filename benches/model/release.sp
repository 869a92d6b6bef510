lumba model block run: output and line at release, after a sleep with the load reset
.include spice/lumba_amp.spice
.param lp=0
.param vhold=0.75 vwake=1.2

* supply
VDD VDDA 0 {vdd}

* sequencer outputs
* Awake from the operating point, all cleared together at the sleep entry at
* 1 us, then BIAS_EN, CONNECT and RELEASE at 2, 10 and 18 periods of 32 MHz
* after the PD fall at 6 us, as the sequencer spaces them.
VPD PD_S 0 pwl(0 0 1u 0 1.001u {vddd} 6u {vddd} 6.001u 0)
RPD PD_S PD 1k
VBE BE_S 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 6.0625u 0 6.0635u {vddd})
RBE BE_S BIAS_EN 1k
VCON CON_S 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 6.3125u 0 6.3135u {vddd})
RCON CON_S CONNECT 1k
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S FULL 1k
VREL REL_S 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 6.5625u 0 6.5635u {vddd})
RREL REL_S RELEASE 1k

* input held while awake, stepped to the wake's level in sleep
VIN IN_S 0 pwl(0 {vhold} 2u {vhold} 2.01u {vwake})
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load, reset to 0 V by its switch in sleep
RL VOUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 3u 0 3.001u {vdd} 5.5u {vdd} 5.501u 0)
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.control
set num_threads=1
save v(release) v(xdut.amp_en) v(xdut.amp_en_b) v(vout) v(xdut.vbn_s)
tran 0.1n 8u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata release.txt v(release) v(xdut.amp_en) v(xdut.amp_en_b) v(vout) v(xdut.vbn_s)
.endc
.end
