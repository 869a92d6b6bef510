* op_parent

.subckt op_parent VDD VSS IN OUT EN
XCORE VDD VSS IN OUT EN op_leaf
XR2 OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21
CwOUT OUT VSS 20f
.ends op_parent
