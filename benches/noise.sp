lumba input-referred noise in unity gain
.include spice/lumba_amp.spice
.param lp=0

* supply and controls in the ready state
VDD VDDA 0 {vdd}
VPD PD_S 0 0
RPD PD_S PD 1k
VBE BE_S 0 {vdd}
RBE BE_S BIAS_EN 1k
VREL REL_S 0 {vdd}
RREL REL_S RELEASE 1k
VCON CON_S 0 {vdd}
RCON CON_S CONNECT 1k
VFULL FULL_S 0 {vdd*(1-lp)}
RFULL FULL_S FULL 1k

* the source resistance is kept noiseless so the figure is the buffer's own
VIN IN_S 0 0.975 ac 1
RIN IN_S INP 1k noisy=0
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp

* adc sampling load
RL VOUT OL 200 noisy=0
CL OL 0 2p

.control
set num_threads=1
noise v(vout) VIN lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
