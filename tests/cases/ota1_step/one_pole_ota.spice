* ==============================================================================
* one_pole_ota.spice  one-pole 60 dB OTA, ports of avel_ota1
* ==============================================================================

* gm drives each output with half the differential input, into gain / gm
.param gm   = 50u
.param gain = 1000

.subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
GOUTP VCM  OUTP INP INM {gm / 2}
GOUTM OUTM VCM  INP INM {gm / 2}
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
