* ==============================================================================
* ota2_model.spice    fully differential OTA2 model with reset switches
* ==============================================================================
* INP drives OUTM, as in avel_ota2. CMC is a node of its own, so that the
* bench's start conditions and warm-up reading find it.

.subckt avel_ota2 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
EOUTP OUTP VCM INP INM 500
EOUTM OUTM VCM INM INP 500
SRSTP INP  OUTM RST VSS reset
SRSTM INM  OUTP RST VSS reset
RCMC  CMC  VSS 1meg
.model reset sw vt=0.6 vh=0.1 ron=1k roff=1e12
.ends avel_ota2
