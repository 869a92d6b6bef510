lumba wake-up with charge injected into one held node late in sleep
.include spice/lumba_amp.spice
.param tclk=31.25n
.param vhold=0.75 vwake=1.2
* speed of the wakes from 110.5 us (lp) and of the wake before the sleep (lphold)
.param lp=0 lphold=0
.param qvbn=0 qmir=0 qcc=0

* supply
VDD VDDA 0 {vdd}

* 32 MHz clock with real edges, stopped from just after the pd rise at 10.5 us to just after the pd fall at 110.5 us
VCLK1 CLK_A 0 pulse(0 {vddd} 10n 100p 100p {tclk/2-100p} {tclk} 337)
VCLK2 CLK_S CLK_A pulse(0 {vddd} 110.52u 100p 100p {tclk/2-100p} {tclk})
RCLK CLK_S CLK 100
CCLK CLK 0 2f

* reset at power-up and again while awake at 114 us, power-down
VRST RST_S 0 pwl(0 0 200n 0 201n {vddd} 114u {vddd} 114.001u 0 114.5u 0 114.501u {vddd})
RRST RST_S RST_N 1k
VPD PD_S 0 pwl(0 {vddd} 500n {vddd} 501n 0 10.5u 0 10.501u {vddd} 110.5u {vddd} 110.501u 0)
RPD PD_S PD 1k

* speed, changed in the middle of the sleep so that it takes effect at the next wake
VLP LP_S 0 pwl(0 {vddd*lphold} 60u {vddd*lphold} 60.001u {vddd*lp})
RLP LP_S LP 1k

* sequencer in d_cosim
ABRIDGE_IN [LP PD RST_N CLK] [LP_D PD_D RST_N_D CLK_D] bridge_in
ASEQ [LP_D PD_D RST_N_D CLK_D] [FULL_D READY_D RELEASE_D CONNECT_D BIAS_EN_D] seq
ABRIDGE_OUT [FULL_D READY_D RELEASE_D CONNECT_D BIAS_EN_D] [FULL_O READY RELEASE_O CONNECT_O BIAS_EN_O] bridge_out
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
.model seq d_cosim(simulation="$ROOT/build/seq/lumba_seq_cosim.so" delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
RBE BIAS_EN_O BIAS_EN 1k
RCON CONNECT_O CONNECT 1k
RREL RELEASE_O RELEASE 1k
RFULL FULL_O FULL 1k
CREADY READY 0 5f

* input held while awake, stepped in sleep, stepped back during the reset at 114 us
VIN IN_S 0 pwl(0 {vhold} 20u {vhold} 20.01u {vwake} 114.2u {vwake} 114.21u {vhold})
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load, reset to 0 V by its switch in sleep
RL VOUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 30u 0 30.001u {vdd} 110u {vdd} 110.001u 0)
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* charge in pC into the held nodes over the last microsecond of sleep
IVBN 0 XDUT.VBN_S pwl(0 0 109.4u 0 109.41u {qvbn*1e-6} 110.4u {qvbn*1e-6} 110.41u 0)
IMIR 0 XDUT.XOTA.MIR pwl(0 0 109.4u 0 109.41u {qmir*1e-6} 110.4u {qmir*1e-6} 110.41u 0)
ICC 0 XDUT.XOTA.ZC pwl(0 0 109.4u 0 109.41u {qcc*1e-6} 110.4u {qcc*1e-6} 110.41u 0)

.control
set num_threads=1
save v(vout) v(out) v(pd) v(rst_n) v(ready) v(xdut.vbn_s) v(xdut.xota.mir) v(xdut.xota.src3) v(xdut.xota.zc) v(xdut.amp_en) v(xdut.xhold.hold_on) v(xdut.bias_en)
tran 0.1n 113u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(out) v(pd) v(rst_n) v(ready) v(xdut.vbn_s) v(xdut.xota.mir) v(xdut.xota.src3) v(xdut.xota.zc) v(xdut.amp_en) v(xdut.xhold.hold_on) v(xdut.bias_en)
.endc
.end
