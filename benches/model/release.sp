lumba model block run: hold block and OTA at release onto a reset load
.param lp=0
.param vhold=0.75 vwake=1.2

* supply
VDD VDDA 0 {vdd}

* reference and bias slave, enabled throughout
* They run from the operating point and are not restarted, so VBN_M is the
* master's level at the corner with no start-up or sleep behind it.
VBEN BEN 0 {vdd}
VBENB BENB 0 0
XIREF VDDA 0 VBP BEN BENB lumba_iref
XBIAS VDDA 0 VBP VBN_M BEN BENB lumba_bias

* controls
* PD stays low and BIAS_EN and CONNECT high, so the hold switch never opens.
* Only RELEASE is stepped: the amplifier is awake from the operating point,
* off from 0.5 us to 3 us, and released at 3 us.
VPD PD 0 0
VBE BE_S 0 {vddd}
RBE BE_S BIAS_EN_IN 1k
VCON CON_S 0 {vddd}
RCON CON_S CONNECT 1k
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S FULL 1k
VREL REL_S 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0 3u 0 3.001u {vddd})
RREL REL_S RELEASE 1k

* hold block and OTA, in unity gain from 1 kohm
XHOLD VDDA 0 PD BIAS_EN_IN CONNECT RELEASE FULL VBN_M VBN_S OUT VOUT BIAS_EN BIAS_EN_B AMP_EN AMP_EN_B AMP_EN_FULL lumba_hold
XOTA VDDA 0 INP OUT OUT VBN_M VBN_S BIAS_EN AMP_EN AMP_EN_B AMP_EN_FULL lumba_ota
VIN IN_S 0 pwl(0 {vhold} 1u {vhold} 1.01u {vwake})
RIN IN_S INP 1k

* adc sampling load, reset to 0 V while the amplifier is off
RL VOUT OL 200
CL OL 0 2p
VRES RES_S 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
RRES RES_S RES 1k
XRES OL RES 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.control
set num_threads=1
save v(release) v(amp_en) v(amp_en_b) v(vout) v(vbn_s)
tran 0.1n 5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata release.txt v(release) v(amp_en) v(amp_en_b) v(vout) v(vbn_s)
.endc
.end
