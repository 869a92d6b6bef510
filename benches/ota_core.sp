lumba_ota core loop gain in unity gain, on its own bias master
.param vcm=0.975

* supply and enables in the awake state
VDD VDDA 0 {vdd}
VEN EN_S 0 {vdd}
REN EN_S AMP_EN 1k
VENB ENB_S 0 0
RENB ENB_S AMP_EN_B 1k

* bias master, one unit of M5 and M7 with its drain switch, fed from the supply through the
* kit's res_high_po so that the current follows the resistor corner as the reference does
VMETER VDDA BIAS_TOP 0
XRBIAS BIAS_TOP VBN_S 0 sky130_fd_pr__res_high_po W=0.69 L=1087 mult=1
XMF8 VBN_S AMP_EN DRAIN8 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 DRAIN8 VBN_S 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input from 1 kohm, loop broken at the gate of INN
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP INN OUT VBN_S AMP_EN AMP_EN_B lumba_ota
VPROBE INN OUT 0 ac 1
IPROBE 0 OUT 0 ac 0

* adc sampling load
RL OUT OL 200
CL OL 0 2p

.control
set num_threads=1
save i(vmeter)
op
let bias_ua = i(vmeter)*1e6
print bias_ua
.endc
.include benches/loop_gain.inc
.end
