ACM parameters n, ISQ and VT0 of the signal-path devices from gm/ID in saturation

* gate sweep shared by every device, the pfet gate mirrored from the supply
vdd vdd 0 {vdd}
vsweep share 0 0
egate gate 0 share 0 {vdd}
egatep gatep vdd share 0 {-vdd}
vdrain drain 0 {vdd/2}

* devices under test, source on bulk
* sources are read, not drains, to keep drain junction leakage and gmin out of ID
xnlvt drain gate snlvt 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsnlvt snlvt 0 0
xplvt drain gatep splvt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsplvt vdd splvt 0
xnsvt drain gate snsvt 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsnsvt snsvt 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* the sweep starts below 0 V to reach the weak-inversion plateau of the lvt devices
dc vsweep -0.25 1 5e-4

let vgs = v(gate)
let id_nfet_lvt = i(vsnlvt)
let id_pfet_lvt = i(vsplvt)
let id_nfet = i(vsnsvt)
wrdata acm.dat vgs id_nfet_lvt id_pfet_lvt id_nfet
.endc
.end
