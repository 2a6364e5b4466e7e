* ==============================================================================
* slewing_ota.spice   one-pole OTA that slews at islew
* ==============================================================================

* each output takes at most islew, and gm / 2 of the input while small
.param gm    = 120u
.param islew = 5u
.param gain  = 1000

.subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
BOUTP VCM  OUTP I = islew * tanh(gm / (2 * islew) * v(INP, INM))
BOUTM OUTM VCM  I = islew * tanh(gm / (2 * islew) * v(INP, INM))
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
