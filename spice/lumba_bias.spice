.subckt lumba_bias VDDA VSSA VBP VBN_M BIAS_EN BIAS_EN_B

* ic 9, same device and size as the reference mirror
XM9 VBN_M VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ic 7, unit of the tail M5 and the sink M7, L = 2 for mirror accuracy
XM8 DRAIN8 VBN_M VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, in the drain like those of M5 and M7, at the same current density
XMF8 VBN_M BIAS_EN DRAIN8 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch, VBN_M to VSSA in sleep
XMP3 VBN_M BIAS_EN_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wiring
CwVBP VBP VSSA 20f
CwVBN VBN_M VSSA 30f

.ends lumba_bias
