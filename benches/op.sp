lumba operating point probe
.include spice/lumba_amp.spice
.param vcm=0.975
VDD VDDA 0 {vdd}
VPD PD_S 0 0
RPD PD_S PD 1k
VBE BE_S 0 {vdd}
RBE BE_S BIAS_EN 1k
VREL REL_S 0 {vdd}
RREL REL_S RELEASE 1k
VPRE PRE_S 0 0
RPRE PRE_S PRECHARGE 1k
VIN IN_S 0 {vcm}
RIN IN_S INP 1k
XDUT VDDA 0 INP OUT OUT PD BIAS_EN RELEASE PRECHARGE lumba_amp
RL OUT OL 200
CL OL 0 2p
.control
set num_threads=1
op
let ota_xm1_gm = @m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
print ota_xm1_gm
let ota_xm1_id = @m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print ota_xm1_id
let ota_xm6_id = @m.xdut.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
print ota_xm6_id
let ota_xm6_vds = @m.xdut.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]
print ota_xm6_vds
let ota_xm6_vdsat = @m.xdut.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print ota_xm6_vdsat
let ota_xm6_vgs = @m.xdut.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs]
print ota_xm6_vgs
let ota_xm6_gds = @m.xdut.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
print ota_xm6_gds
let out_v = v(out)
print out_v
.endc
.end
