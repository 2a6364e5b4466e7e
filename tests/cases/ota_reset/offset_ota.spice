* ==============================================================================
* offset_ota.spice    behavioural OTA1 and OTA2 with a set input offset
* ==============================================================================
* Stands in for avel_ota1 and avel_ota2 in the reset bench. Each is a
* transconductor into a resistive load with an ideal common-mode pull to VCM,
* so OUTP - OUTM = A (INP - INM + offset) with A = gm x rload = 1e4. Each
* output is clamped 50 mV inside the rails. The reset switches are
* conductances set by RST, so they inject no charge. CMC and VBN are kept as
* nodes because the bench sets CMC with .ic.

.param offset1 = 0
.param offset2 = 0
.param gm      = 200u
.param rload   = 50meg
.param gcm     = 1m
.param gon     = 1m
.param gclamp  = 10m
.param margin  = 50m

.subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
BGP  VSS OUTP I = {gm/2} * (v(INP) - v(INM) + {offset1})
BGM  VSS OUTM I = -{gm/2} * (v(INP) - v(INM) + {offset1})
RLP  OUTP VCM {rload}
RLM  OUTM VCM {rload}
BCMP VSS OUTP I = {gcm} * (v(VCM) - (v(OUTP) + v(OUTM)) / 2)
BCMM VSS OUTM I = {gcm} * (v(VCM) - (v(OUTP) + v(OUTM)) / 2)
BRSP INP OUTM I = {gon} * (v(INP) - v(OUTM)) * max(v(RST, VSS), 0) / v(VDD, VSS)
BRSM INM OUTP I = {gon} * (v(INM) - v(OUTP)) * max(v(RST, VSS), 0) / v(VDD, VSS)
BCLP VSS OUTP I = -{gclamp} * (max(v(OUTP, VSS) - v(VDD, VSS) + {margin}, 0) + min(v(OUTP, VSS) - {margin}, 0))
BCLM VSS OUTM I = -{gclamp} * (max(v(OUTM, VSS) - v(VDD, VSS) + {margin}, 0) + min(v(OUTM, VSS) - {margin}, 0))
RCMC CMC VSS 1meg
RVBN VBN VSS 1meg
.ends avel_ota1

.subckt avel_ota2 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS
BGP  VSS OUTP I = {gm/2} * (v(INP) - v(INM) + {offset2})
BGM  VSS OUTM I = -{gm/2} * (v(INP) - v(INM) + {offset2})
RLP  OUTP VCM {rload}
RLM  OUTM VCM {rload}
BCMP VSS OUTP I = {gcm} * (v(VCM) - (v(OUTP) + v(OUTM)) / 2)
BCMM VSS OUTM I = {gcm} * (v(VCM) - (v(OUTP) + v(OUTM)) / 2)
BRSP INP OUTM I = {gon} * (v(INP) - v(OUTM)) * max(v(RST, VSS), 0) / v(VDD, VSS)
BRSM INM OUTP I = {gon} * (v(INM) - v(OUTP)) * max(v(RST, VSS), 0) / v(VDD, VSS)
BCLP VSS OUTP I = -{gclamp} * (max(v(OUTP, VSS) - v(VDD, VSS) + {margin}, 0) + min(v(OUTP, VSS) - {margin}, 0))
BCLM VSS OUTM I = -{gclamp} * (max(v(OUTM, VSS) - v(VDD, VSS) + {margin}, 0) + min(v(OUTM, VSS) - {margin}, 0))
RCMC CMC VSS 1meg
RVBN VBN VSS 1meg
.ends avel_ota2
