lumba_ota core loop gain in unity gain, on its own bias master
.param vcm=0.975
.param lp=0

* supply and enables in the awake state
VDD VDDA 0 {vdd}
VEN EN_S 0 {vdd}
REN EN_S AMP_EN 1k
VENB ENB_S 0 0
RENB ENB_S AMP_EN_B 1k
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S AMP_EN_FULL 1k
VBE BE_S 0 {vdd}
RBE BE_S BIAS_EN 1k

* the core's own bias master M8, fed from the supply through the kit's res_high_po so that
* the current follows the resistor corner as the reference does, tied straight to VBN_S
VMETER VDDA BIAS_TOP 0
XRBIAS BIAS_TOP VBN_M 0 sky130_fd_pr__res_high_po W=0.69 L=1087 mult=1
VTIE VBN_M VBN_S 0

* input from 1 kohm, loop broken at the gate of INN
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP INN OUT VBN_M VBN_S BIAS_EN AMP_EN AMP_EN_B AMP_EN_FULL lumba_ota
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
