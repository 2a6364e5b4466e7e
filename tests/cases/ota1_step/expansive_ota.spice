* ==============================================================================
* expansive_ota.spice OTA whose gm grows with the input
* ==============================================================================

* gm / 2 of the input while it is small against knee, and more above it
.param gm   = 50u
.param knee = 0.1
.param gain = 1000

.subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
BOUTP VCM  OUTP I = gm / 2 * v(INP, INM) * (1 + v(INP, INM) * v(INP, INM) / (knee * knee))
BOUTM OUTM VCM  I = gm / 2 * v(INP, INM) * (1 + v(INP, INM) * v(INP, INM) / (knee * knee))
ROUTP OUTP VCM {gain / gm}
ROUTM OUTM VCM {gain / gm}

* reset, each input to the opposite output
SRSTP INP OUTM RST VSS reset_switch
SRSTM INM OUTP RST VSS reset_switch
.model reset_switch sw vt=0.5 ron=100 roff=1e15

* CMFB nets that the bench drives and reads
RCMC CMC VSS 1e9
RVBN VBN VSS 1e9
.ends avel_ota1
