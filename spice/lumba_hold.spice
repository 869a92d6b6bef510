* lumba_hold

* gates
.subckt lumba_hold_inv A Y VDDA VSSA
* long channel, leakage at ff_hot is a tenth of the minimum device's
XN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twice the nfet width for equal edges
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lumba_hold_inv

.subckt lumba_hold_slow A Y VDDA VSSA
* long channel for a few ns of delay with no capacitor
XN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel, matched delay to the nfet
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lumba_hold_slow

.subckt lumba_hold_driver A Y VDDA VSSA
* ten times the logic device, drives 0.5 pF of header gates in 5 ns
XN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
* twice the nfet width for equal edges
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17
.ends lumba_hold_driver

.subckt lumba_hold_nor A B Y VDDA VSSA
* long channel, leakage at ff_hot is a tenth of the minimum device's
XNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.061 as=0.12 pd=0.71 ps=1.42
* long channel, leakage at ff_hot is a tenth of the minimum device's
XNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.061 as=0.12 pd=0.71 ps=1.42
* series pair, four times the nfet width
XPA MID A VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.24 as=0.49 pd=1.97 ps=3.94
* series pair, four times the nfet width
XPB Y B MID VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.49 as=0.24 pd=3.94 ps=1.97
.ends lumba_hold_nor

.subckt lumba_hold_nor3 A B C Y VDDA VSSA
* long channel, leakage at ff_hot is a tenth of the minimum device's
XNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.061 as=0.12 pd=0.71 ps=1.42
* long channel, leakage at ff_hot is a tenth of the minimum device's
XNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.061 as=0.061 pd=0.71 ps=0.71
* long channel, leakage at ff_hot is a tenth of the minimum device's
XNC Y C VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.061 pd=1.42 ps=0.71
* series stack of three, six times the nfet width
XPA MID1 A VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.5 nf=1 ad=0.37 as=0.73 pd=2.81 ps=5.62
* series stack of three, six times the nfet width
XPB MID2 B MID1 VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.5 nf=1 ad=0.37 as=0.37 pd=2.81 ps=2.81
* series stack of three, six times the nfet width
XPC Y C MID2 VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.5 nf=1 ad=0.73 as=0.37 pd=5.62 ps=2.81
.ends lumba_hold_nor3

.subckt lumba_hold VDDA VSSA PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN VBN_M VBN_S OUT VOUT BIAS_EN BIAS_EN_B AMP_EN AMP_EN_B AMP_EN_FULL

* release inverted
XIREL RELEASE_IN RELEASE_B VDDA VSSA lumba_hold_inv

* amplifier enable, cleared by PD directly
XAMP RELEASE_B PD AMP_ON VDDA VSSA lumba_hold_nor
XAMPB AMP_ON AMP_EN_B VDDA VSSA lumba_hold_driver
XAMPD AMP_EN_B AMP_EN VDDA VSSA lumba_hold_driver

* enable of the full-speed segments, the same depth as AMP_EN so that both
* segments turn on and off together
XIFULL FULL_IN FULL_B VDDA VSSA lumba_hold_inv
XFULL RELEASE_B PD FULL_B FULL_ON VDDA VSSA lumba_hold_nor3
XFULLB FULL_ON AMP_EN_FULL_B VDDA VSSA lumba_hold_driver
XFULLD AMP_EN_FULL_B AMP_EN_FULL VDDA VSSA lumba_hold_driver

* hold switch gate
* The switch stays closed until the delayed amplifier enable has fallen, so it
* opens after the amplifier whether PD, RST_N or the sequencer starts the entry.
XAD1 AMP_ON AMP_D1 VDDA VSSA lumba_hold_slow
XAD2 AMP_D1 AMP_D VDDA VSSA lumba_hold_slow
XPD1 PD PD_D1 VDDA VSSA lumba_hold_slow
XPD2 PD_D1 PD_D VDDA VSSA lumba_hold_slow
XHREQ CONNECT_IN AMP_D HOLD_REQ_B VDDA VSSA lumba_hold_nor
XHOLD HOLD_REQ_B PD_D HOLD_ON VDDA VSSA lumba_hold_nor

* bias enable, held until the hold switch is open
XHD1 HOLD_ON HOLD_D1 VDDA VSSA lumba_hold_slow
XHD2 HOLD_D1 HOLD_D VDDA VSSA lumba_hold_slow
XBIAS BIAS_EN_IN HOLD_D BIAS_EN_B VDDA VSSA lumba_hold_nor
XBIASD BIAS_EN_B BIAS_EN VDDA VSSA lumba_hold_inv

* hold switch
* switch, long channel keeps the charge injection and leakage on VBN_S small
XSW VBN_M HOLD_ON VBN_S VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output switch
* Cuts the OTA from the pin in sleep, outside the loop, so that the ADC's reset
* of VOUT cannot reach the floating output, Cc and the mirror.
* switch, W/L 35 for about 6 kohm at mid-rail and ss_cold, 12 ns with the 2 pF load
XSON OUT AMP_EN VOUT VSSA sky130_fd_pr__nfet_01v8_lvt W=17.5 L=0.5 nf=4 ad=2.54 as=3.81 pd=18.66 ps=27.99
* switch, lvt for the upper half of the range, twice the nfet width
XSOP OUT AMP_EN_B VOUT VDDA sky130_fd_pr__pfet_01v8_lvt W=35 L=0.5 nf=8 ad=5.08 as=6.34 pd=37.32 ps=46.65

.ends lumba_hold
