lumba_bias settling of the bias line from BIAS_EN rising, on the master as the OTA loads it

VDD VDDA 0 {vdd}

* VBP from a diode of the reference mirror's size carrying the reference's 2.5 uA
XMREF VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
IREF VBP 0 2.5u

* enables with real edges, released at 20 ns
VEN EN_S 0 PWL(0 0 20n 0 21n {vdd})
REN EN_S BIAS_EN 1k
VENB ENB_S 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RENB ENB_S BIAS_EN_B 1k

XDUT VDDA 0 VBP VBN_M BIAS_EN BIAS_EN_B lumba_bias

* the OTA's master M8 with its drain switch, metered in its source
XM8 DRAIN8 VBN_M SRC8 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMF8 VBN_M BIAS_EN DRAIN8 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMETER SRC8 0 0

* the rest of the line in BIAS, with VBN_S cut off: about 9 fF of the OTA's own VBN_M wiring
* (its extracted netlist), 1 fF of the open hold switch and 37 fF between the blocks
CLINE VBN_M 0 47f

* the trapezoidal rule rings point to point on the metered current, which carries the
* gate's charging current, by about 0.4% at the band's edge, so gear integration is used
.options method=gear

.control
set num_threads=1
save v(bias_en) i(vmeter)
tran 0.1n 600n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata bias_settle.txt v(bias_en) i(vmeter)
.endc
.end
