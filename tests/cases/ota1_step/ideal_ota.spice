* ==============================================================================
* ideal_ota.spice     60 dB OTA without poles, ports of avel_ota1
* ==============================================================================

.param gain = 1000

.subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
EOUTP OUTP VCM INP INM {gain / 2}
EOUTM OUTM VCM INP INM {-gain / 2}

* reset, each input to the opposite output
SRSTP INP OUTM RST VSS reset_switch
SRSTM INM OUTP RST VSS reset_switch
.model reset_switch sw vt=0.5 ron=100 roff=1e15

* CMFB nets that the bench drives and reads
RCMC CMC VSS 1e9
RVBN VBN VSS 1e9
.ends avel_ota1
