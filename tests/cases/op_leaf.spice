* op_leaf

.subckt op_leaf_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1
.ends op_leaf_inv

.subckt op_leaf VDD VSS IN OUT EN

* pair
* ic 2.5, moderate inversion
XM1 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=2
+ nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IC 12 , upper moderate inversion
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2

* dummy, end of the pair
XMD TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=2
* dummies, off, beside the pair
XMD2 OUT VSS OUT VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=2

* switch, footer
XMF TAIL EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
XR1 OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XI EN ENB VDD VSS op_leaf_inv
.ends op_leaf
