* lumba_ota

.subckt lumba_ota VDDA VSSA INP INN OUT VBN_S AMP_EN AMP_EN_B

* input pair
* ic 1.5, moderate inversion sets gm1 = 115 uS at 5 uA, L = 2 for first-stage gain, 104 um2 for offset
XM1 X INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt W=52 L=2 nf=4 ad=7.5 as=9.4 pd=61 ps=76
* ic 1.5, matched to M1
XM2 MIR INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt W=52 L=2 nf=4 ad=7.5 as=9.4 pd=61 ps=76

* load mirror
* ic 12, upper moderate inversion keeps gm3 and the mirror pole area small, 40 um2 for offset
XM3 MIR MIR SRC3 SRC3 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=22 ps=44
* ic 12, matched to M3
XM4 X MIR SRC4 SRC4 sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=22 ps=44
* switch, 5 mV drop at 5 uA, L = 0.5 because the minimum length leaks 10 nA/um at ff_hot
XMH3 SRC3 AMP_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.7 as=3.5 pd=14 ps=27
* switch, matched to MH3 so the drops match
XMH4 SRC4 AMP_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.7 as=3.5 pd=14 ps=27

* tail
* ic 7, four units of the master M8 for 10 uA
XM5 DRAIN5 VBN_S VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=4 ad=2.3 as=2.9 pd=20 ps=25
* switch in the drain so that the channel of M5 stays at VSSA in sleep, four units of the M8 switch
XMF5 TAIL AMP_EN DRAIN5 VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* second stage
* ic 14, gm6 = 540 uS at 40 uA puts p2 above twice the crossover with the 2 pF load, L = 1.5 for second-stage gain
XM6 OUT X SRC6 SRC6 sky130_fd_pr__pfet_01v8_lvt W=108 L=1.5 nf=12 ad=15.7 as=17 pd=126 ps=137
* switch, 5 mV drop at 40 uA, long channel so it cuts the leakage into the reset load in sleep
XMH6 SRC6 AMP_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=8 ad=14 as=16 pd=110 ps=125
* ic 7, sixteen units of the master M8 for 40 uA
XM7 DRAIN7 VBN_S VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=8 ad=9.3 as=10.4 pd=76 ps=86
* switch, sixteen units of the M8 switch, runs as a cascode when OUT is high
XMF7 OUT AMP_EN DRAIN7 VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.3 as=4.6 pd=19 ps=37

* compensation
* 11.4 kohm, above (1 + CL/Cc)/gm6 so the zero leads p2 and ff_hot keeps 61 deg
XRZ X ZC VSSA sky130_fd_pr__res_high_po W=0.69 L=23 mult=1
* 1.45 pF, gm1/Cc = 12.6 MHz at tt, lifted to a 16 MHz crossover by the Rz zero
XCC ZC OUT sky130_fd_pr__cap_mim_m3_1 W=27 L=27 mult=1

* wire load estimates
CwX X VSSA 5f
CwMIR MIR VSSA 5f
CwTAIL TAIL VSSA 5f
CwOUT OUT VSSA 20f
CwVBN VBN_S VSSA 20f
CwD5 DRAIN5 VSSA 2f
CwD7 DRAIN7 VSSA 5f

.ends lumba_ota
