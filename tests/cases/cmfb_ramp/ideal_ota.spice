* ==============================================================================
* ideal_ota.spice    behavioural OTA1 of known gain for the ramp bench
* ==============================================================================
* Each output is driven by gm/2 times the input difference into gain/gm to
* VCM, so v(outp, outm) = gain v(inp, inm) at DC and the common mode is VCM.
* CMC, VBN, SOP and SCP exist only because the benches name them, and CS
* stands for the CMFB capacitor whose reset the AC bench models.

.param ideal_gain = 1000
.param ideal_gm   = 500u

.subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
GP   VCM  OUTP INP INM {ideal_gm / 2}
GM   OUTM VCM  INP INM {ideal_gm / 2}
RP   OUTP VCM  {ideal_gain / ideal_gm}
RM   OUTM VCM  {ideal_gain / ideal_gm}
RCMC CMC  VSS  1meg
RVBN VBN  VSS  1meg
CS   SOP  SCP  10f
RSOP SOP  VSS  1g
RSCP SCP  VSS  1g
.ends avel_ota1
