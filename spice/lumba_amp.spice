* lumba_amp

.subckt lumba_amp VDDA VSSA INP INN OUT VOUT PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN
XIREF VDDA VSSA VBP BIAS_EN BIAS_EN_B lumba_iref
XBIAS VDDA VSSA VBP VBN_M BIAS_EN BIAS_EN_B lumba_bias
XHOLD VDDA VSSA PD BIAS_EN_IN CONNECT_IN RELEASE_IN FULL_IN VBN_M VBN_S OUT VOUT BIAS_EN BIAS_EN_B AMP_EN AMP_EN_B AMP_EN_FULL lumba_hold
XOTA VDDA VSSA INP INN OUT VBN_M VBN_S BIAS_EN AMP_EN AMP_EN_B AMP_EN_FULL lumba_ota

* wire load estimates
CwVBP VBP VSSA 20f
CwVBNM VBN_M VSSA 20f
CwVBNS VBN_S VSSA 30f
CwAMP AMP_EN VSSA 20f
CwAMPB AMP_EN_B VSSA 20f
CwFULL AMP_EN_FULL VSSA 20f
CwVOUT VOUT VSSA 30f
.ends lumba_amp
