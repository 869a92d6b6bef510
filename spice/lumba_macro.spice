* lumba_macro

.include lumba_iref.spice
.include lumba_bias.spice
.include lumba_hold.spice
.include lumba_ota.spice
* written by make seq-cells from the flow's routed netlist
.include ../build/seq/lumba_seq_cells.spice

.subckt lumba_macro VDDA VDDD VSSA VIN VOUT PD LP CLK RST_N READY

* analog blocks, the amplifier in unity gain behind the output switch
XIREF VDDA VSSA VBP BIAS_EN BIAS_EN_B lumba_iref
XBIAS VDDA VSSA VBP VBN_M BIAS_EN BIAS_EN_B lumba_bias
XHOLD VDDA VSSA PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN VBN_M VBN_S OUT VOUT BIAS_EN BIAS_EN_B AMP_EN
+ AMP_EN_B AMP_EN_FULL lumba_hold
XOTA VDDA VSSA VIN OUT OUT VBN_M VBN_S BIAS_EN AMP_EN AMP_EN_B AMP_EN_FULL lumba_ota

* sequencer on the digital supply
XSEQ CLK RST_N PD LP BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN READY VDDD VSSA lumba_seq_cells
.ends lumba_macro
