* lumba_iref: beta-multiplier current reference, two branches of 2.5 uA

.subckt lumba_iref VDDA VSSA VBP BIAS_EN BIAS_EN_B

* pmos mirror
* ic 9, moderate inversion, long channel for mirror accuracy
XM3 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ic 9, same device as XM3
XM4 VN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos pair 1:4
* ic 1.9, same device type as the input pair so gm tracks 1/R
XM1 VN VN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ic 0.48, four units of XM1
XM2 VBP VN VS VSSA sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XR1 VS VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20.8

* start-up
* switch, pulls VBP down while ST is high
XMS1 VBP ST SX VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch, start-up enable
XMS2 SX BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ic 1.9, copy of XM1 that clears ST once the reference runs
XMS3 ST VN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, sets ST in sleep; its leakage also sets ST if the reference stops while enabled
XMS4 ST BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* couples ST up with a rising supply
XCS1 ST VDDA sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* power-down
* switch, VBP to VDDA in sleep
XMP1 VBP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch, VN to VSSA in sleep
XMP2 VN BIAS_EN_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wiring
CwVBP VBP VSSA 20f

.ends lumba_iref
