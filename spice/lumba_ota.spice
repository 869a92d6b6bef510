* lumba_ota

.subckt lumba_ota VDDA VSSA INP INN OUT VBN_M VBN_S BIAS_EN AMP_EN AMP_EN_B AMP_EN_FULL

* input pair
* ic 1.5, moderate inversion sets gm1 = 115 uS at 5 uA, L = 2 for first-stage gain, 104 um2 for offset
XM1 X INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt W=52 L=2 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16
* ic 1.5, matched to M1
XM2 MIR INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt W=52 L=2 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16
* dummy, ends of the common-centroid pair, off, on the outer X strips
XMD1 X VSSA X VSSA sky130_fd_pr__nfet_01v8_lvt W=26 L=2 nf=2 ad=5.66 as=5.66 pd=39.87 ps=39.87

* load mirror
* ic 12, upper moderate inversion keeps gm3 and the mirror pole area small, 40 um2 for offset
XM3 MIR MIR SRC3 SRC3 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ic 12, matched to M3
XM4 X MIR SRC4 SRC4 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* switch, 5 mV drop at 5 uA, L = 0.5 because the minimum length leaks 10 nA/um at ff_hot
XMH3 SRC3 AMP_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
* switch, matched to MH3 so the drops match
XMH4 SRC4 AMP_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bias master, in the middle of the tail and sink row
* ic 7, two unit fingers of W = 2, L = 2 for mirror accuracy
XM8 DRAIN8 VBN_M VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* switch, in the drain like those of the segments, W = 0.5 a unit
XMF8 VBN_M BIAS_EN DRAIN8 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, a low-power segment on AMP_EN and the rest on AMP_EN_FULL
* ic 7, 3 of the tail's 8 units, the least share whose crossover holds 2.5 MHz at the crossings
XM5L DRAIN5L VBN_S VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* switch, in the drain so that the channel stays at VSSA in sleep, the M8 switch's density
XMF5L TAIL AMP_EN DRAIN5L VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ic 7, the other 5 units, 10 uA with the low-power segment
XM5F DRAIN5F VBN_S VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* switch, the M8 switch's density
XMF5F TAIL AMP_EN_FULL DRAIN5F VSSA sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* second stage
* ic 17, L = 1.2 for a small gate at X, the third pole behind Rz, W = 108 for VSG6 headroom at vcm 1.2 V
XM6 OUT X SRC6 SRC6 sky130_fd_pr__pfet_01v8_lvt W=108 L=1.2 nf=12 ad=15.66 as=18.27 pd=111.48 ps=130.06
* switch, 8 mV drop at 60 uA, long channel so it cuts the leakage into the reset load in sleep
XMH6 SRC6 AMP_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* sink, a low-power segment on AMP_EN and the rest on AMP_EN_FULL
* ic 7, 10 of the sink's 48 units, p2 high enough for 55 deg at ff_hot at low power within 25 uA
XM7L DRAIN7L VBN_S VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* switch, the M8 switch's density, runs as a cascode when OUT is high
XMF7L OUT AMP_EN DRAIN7L VSSA sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* ic 7, the other 38 units, 60 uA with the low-power segment for 60 deg at ff_hot at full speed
XM7F DRAIN7F VBN_S VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=76 L=2 nf=38 ad=11.02 as=11.6 pd=87.02 ps=91.6
* switch, the M8 switch's density
XMF7F OUT AMP_EN_FULL DRAIN7F VSSA sky130_fd_pr__nfet_01v8 W=19 L=0.15 nf=5 ad=2.2 as=3.31 pd=16.1 ps=24.1

* compensation
* 11.4 kohm, above (1 + CL/Cc)/gm6 so the zero leads p2, near the crossover for phase
XRZ X ZC VSSA sky130_fd_pr__res_high_po W=0.69 L=23 mult=1
* 1.67 pF, gm1/Cc = 11 MHz at tt, lifted to a 17 MHz crossover at vcm 0.975 V by the Rz zero
XCC ZC OUT sky130_fd_pr__cap_mim_m3_1 W=31 L=27 mult=1

* dummy, shorted, end of the first mirror island
XMD2 MIR MIR MIR SRC3 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* dummy, shorted, end of the second mirror island
XMD3 SRC3 SRC3 SRC3 SRC3 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* dummy, shorted, end of the third mirror island
XMD4 SRC4 SRC4 SRC4 SRC4 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* dummy, shorted, ends of the tail row, two unit fingers at each end
XMD5 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends lumba_ota
