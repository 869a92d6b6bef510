lumba supply current awake and asleep
.include spice/lumba_amp.spice
.param tclk=31.25n

* supply, clock stopped just after the pd rise at 10 us
VDD VDDA 0 {vdd}
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk} 321)
RCLK CLK_S CLK 100
CCLK CLK 0 2f
VRST RST_S 0 pwl(0 0 200n 0 201n {vdd})
RRST RST_S RST_N 1k
VPD PD_S 0 pwl(0 {vdd} 500n {vdd} 501n 0 10u 0 10.001u {vdd})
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

* input at mid range, load reset in sleep
VIN IN_S 0 0.975
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT PD BIAS_EN RELEASE PRECHARGE lumba_amp
RL OUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 20u 0 20.001u {vdd})
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.control
set num_threads=1
save i(VDD)
tran 1n 95u 0 20n
meas tran active avg i(VDD) from=7u to=10u
meas tran asleep avg i(VDD) from=40u to=95u
let active_ua = -active*1e6
let sleep_na = -asleep*1e9
print active_ua sleep_na
.endc
.end
