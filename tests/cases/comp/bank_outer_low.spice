* ==============================================================================
* bank_outer_low.spice    comparator model, lowest threshold 30 mV high
* ==============================================================================
* Each comparator's threshold moves by a shift that follows its reference
* difference, so the bank's largest error sits on comparator 1. The decision
* is taken while CLK is high and held on CH while it is low.

.subckt avel_comp INP INM REFP REFM CLK OUTP OUTM VDD VSS
BREF  SHIFT VSS V = (v(REFP) - v(REFM) < -0.6) ? 0.030 : ((v(REFP) - v(REFM) > 0.6) ? -0.010 : 0.005)
BDEC  DEC  VSS V = (v(INP) - v(INM) - v(REFP) + v(REFM) - v(SHIFT) > 0) ? v(VDD) : 0
SHOLD DEC  HELD CLK VSS hold
CHOLD HELD VSS 20f
EOUTP OUTP VSS HELD VSS 1
BOUTM OUTM VSS V = v(VDD) - v(HELD)
.model hold sw vt=0.6 vh=0.1 ron=100 roff=1e12
.ends avel_comp
