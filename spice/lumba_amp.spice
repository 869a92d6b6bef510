* lumba_amp

.subckt lumba_amp VDDA VSSA INP INN OUT VOUT PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN
XIREF VDDA VSSA VBP BIAS_EN BIAS_EN_B lumba_iref
XBIAS VDDA VSSA VBP VBN_M BIAS_EN BIAS_EN_B lumba_bias
XHOLD VDDA VSSA PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN VBN_M VBN_S OUT VOUT BIAS_EN BIAS_EN_B AMP_EN AMP_EN_B AMP_EN_FULL lumba_hold
XOTA VDDA VSSA INP INN OUT VBN_M VBN_S BIAS_EN AMP_EN AMP_EN_B AMP_EN_FULL lumba_ota

* wires between the blocks, from the floorplan at 0.2 fF/um
CwVBP VBP VSSA 2f
CwVBNM VBN_M VSSA 37f
CwVBNS VBN_S VSSA 14f
CwAMP AMP_EN VSSA 32f
CwAMPB AMP_EN_B VSSA 17f
CwFULL AMP_EN_FULL VSSA 32f
CwBIAS BIAS_EN VSSA 42f
CwBIASB BIAS_EN_B VSSA 20f
CwOUT OUT VSSA 5f
CwVOUT VOUT VSSA 9f
.ends lumba_amp
