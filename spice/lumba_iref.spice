.subckt lumba_iref VDDA VSSA VBP BIAS_EN BIAS_EN_B

* pmos mirror
* ic 9, moderate inversion, pfet_01v8 for low sleep leakage and equal drain voltages
XM3 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
* ic 9, matches XM3
XM4 VN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
* dummy, off, beside M3 on its drain
XMD4 VBP VDDA VBP VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=3.48 as=3.48 pd=24.44 ps=24.44
* dummy, off, beside M4 on its drain
XMD5 VN VDDA VN VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=3.48 as=3.48 pd=24.44 ps=24.44

* nmos pair 1:4
* ic 3.8, nfet_01v8_lvt like the input pair so that gm follows 1/R
XM1 VN VN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
* ic 1, four units of XM1
XM2 VBP VN VS VSSA sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* dummies, off, at the ends of the two outer islands of the pair
XMD1 VS VSSA VS VSSA sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
* dummy, off, beside M1 on its drain
XMD2 VN VSSA VN VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.175 as=2.175 pd=15.44 ps=15.44
* dummy, shorted, beside M1 on its source
XMD3 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.175 as=2.175 pd=15.44 ps=15.44
* about 22 kohm, length trimmed for 2.5 uA at tt
XR1 VS VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20.8

* start-up
* switch, pulls VBP down while ST is high
XMS1 VBP ST SX VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch, start-up enable
XMS2 SX BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch, a fifth of XM1 that clears ST once the reference runs, then rests in triode at zero drain voltage
XMS3 ST VN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, sets ST in sleep
XMS4 ST BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.061 pd=1.42 ps=0.71
* 18 fF, lifts ST with a rising supply so that a power-up also starts the reference
XCS1 ST VDDA sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* power-down
* switch, VBP to VDDA in sleep
XMP1 VBP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.061 pd=1.42 ps=0.71
* switch, VN to VSSA in sleep
XMP2 VN BIAS_EN_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends lumba_iref
