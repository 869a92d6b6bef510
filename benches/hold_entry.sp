lumba_hold sleep-entry order, block alone

* supply
VDD VDDA 0 {vdd}

* controls with real edges
* entries at 200 ns (the clear from RST_N), 1 us (PD, the clear 2 ns behind) and 1.8 us
* (the clear with RELEASE_IN 5 ns late), each from the awake state
VPD PD_S 0 pwl(0 0 1u 0 1.0001u {vdd} 1.4u {vdd} 1.4001u 0)
RPD PD_S PD 1k
VBE BE_S 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd} 1.002u {vdd} 1.0021u 0
+ 1.45u 0 1.4501u {vdd} 1.8u {vdd} 1.8001u 0)
RBE BE_S BIAS_EN_IN 1k
VCON CON_S 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd} 1.002u {vdd} 1.0021u 0
+ 1.45u 0 1.4501u {vdd} 1.8u {vdd} 1.8001u 0)
RCON CON_S CONNECT_IN 1k
VREL REL_S 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd} 1.002u {vdd} 1.0021u 0
+ 1.45u 0 1.4501u {vdd} 1.805u {vdd} 1.8051u 0)
RREL REL_S RELEASE_IN 1k
VFULL FULL_IN 0 {vdd}

XDUT VDDA 0 PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN VBN_M VBN_S OUT VOUT
+ BIAS_EN BIAS_EN_B AMP_EN AMP_EN_B AMP_EN_FULL lumba_hold

* gates that the block drives in the other blocks, from their drawn gate areas
CAMP AMP_EN 0 20f
CAMPB AMP_EN_B 0 0.5p
CFULL AMP_EN_FULL 0 40f
CBE BIAS_EN 0 20f
CBEB BIAS_EN_B 0 10f

* master line, held line on the tail and sink gates, output and its load
VBNM BN_S 0 0.6
RBNM BN_S VBN_M 10k
CBNS VBN_S 0 2p
VOTA OTA_S 0 0.9
ROTA OTA_S OUT 1k
RL VOUT OL 200
CL OL 0 2p

.control
set num_threads=1
set entry_starts = ( 190n 990n 1790n )
save v(vdda) v(amp_en) v(amp_en_b) v(amp_en_full) v(xdut.hold_on) v(bias_en_b)
tran 0.05n 2.2u 0 0.2n
.endc
.include benches/entry_order.inc
.end
