* op_leaf_bare

.subckt op_leaf_bare VDD VSS IN OUT
* ic 2.5, the blank line below parts this comment from the device

XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4
.ends op_leaf_bare
