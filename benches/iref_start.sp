lumba iref_start: reference start-up from sleep, on the reference alone

* supply and enables, asleep until 1 us
VSUP VDDA 0 {vdd}
VEN EN_S 0 PWL(0 0 1u 0 1.001u {vdd})
VENB ENB_S 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
REN EN_S BIAS_EN 1k
RENB ENB_S BIAS_EN_B 1k
XDUT VDDA 0 VBP BIAS_EN BIAS_EN_B lumba_iref

* a kit copy of the bias slave M9 into a meter held at the level of VBN_M, so that VBP sees the
* slave's gate and the current is the one that the bias block takes
XSLAVE DRAIN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VMETER DRAIN 0 0.6

.save v(bias_en) i(vmeter)
.options method=gear
.tran 0.5n 3u 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata iref_start.txt v(bias_en) i(vmeter)
.endc

.end
