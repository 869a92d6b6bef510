lumba wake-up, whole circuit with the sequencer
.include spice/lumba_amp.spice
.param tclk=31.25n

* supply, 32 MHz clock with real edges, reset and power-down pins
VDD VDDA 0 {vdd}
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk})
RCLK CLK_S CLK 100
CCLK CLK 0 2f
VRST RST_S 0 pwl(0 0 200n 0 201n {vdd})
RRST RST_S RST_N 1k
VPD PD_S 0 pwl(0 {vdd} 500n {vdd} 501n 0 10.5u 0 10.501u {vdd} 110.5u {vdd} 110.501u 0)
RPD PD_S PD 1k

* sequencer in d_cosim
ABRIDGE_IN [PD RST_N CLK] [PD_D RST_N_D CLK_D] bridge_in
ASEQ [PD_D RST_N_D CLK_D] [READY_D PRECHARGE_D RELEASE_D BIAS_EN_D] seq
ABRIDGE_OUT [READY_D PRECHARGE_D RELEASE_D BIAS_EN_D] [READY PRECHARGE_O RELEASE_O BIAS_EN_O] bridge_out
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model seq d_cosim(simulation="$ROOT/build/seq/lumba_seq_cosim.so" delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
RBE BIAS_EN_O BIAS_EN 1k
RREL RELEASE_O RELEASE 1k
RPRE PRECHARGE_O PRECHARGE 1k

* input at 0.75 V while awake, stepped to 1.2 V in sleep
VIN IN_S 0 pwl(0 0.75 20u 0.75 20.01u 1.2)
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT PD BIAS_EN RELEASE PRECHARGE lumba_amp

* adc sampling load, reset to 0 V by its switch in sleep
RL OUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 30u 0 30.001u {vdd} 110u {vdd} 110.001u 0)
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.control
set num_threads=1
save v(out) v(pd) v(ready)
tran 0.1n 114u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(pd) v(ready)
.endc
.end
