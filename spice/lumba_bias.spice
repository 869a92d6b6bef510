.subckt lumba_bias VDDA VSSA VBP VBN_M BIAS_EN BIAS_EN_B

* ic 9, same device and size as the reference mirror
XM9 VBN_M VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* switch, VBN_M to VSSA in sleep
XMP3 VBN_M BIAS_EN_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends lumba_bias
