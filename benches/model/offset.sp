lumba model block run: input offset of the awake buffer in unity gain
.include spice/lumba_amp.spice
.param vcm=0.975

* supply and controls in the ready state
VDD VDDA 0 {vdd}
VPD PD_S 0 0
RPD PD_S PD 1k
VBE BE_S 0 {vddd}
RBE BE_S BIAS_EN 1k
VREL REL_S 0 {vddd}
RREL REL_S RELEASE 1k
VCON CON_S 0 {vddd}
RCON CON_S CONNECT 1k

* unity gain from 1 kohm
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE lumba_amp

* adc sampling load
RL VOUT OL 200
CL OL 0 2p

.control
set num_threads=1
save v(vout) v(in_s)
op
echo "vin_v = $&v(in_s)"
echo "vout_v = $&v(vout)"
.endc
.end
