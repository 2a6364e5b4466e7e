* ==============================================================================
* swapped_model.spice    the 12.3 mV model with its input pair swapped
* ==============================================================================
* The decision is taken while CLK is high and held on CH while it is low.

.subckt avel_comp INP INM REFP REFM CLK OUTP OUTM VDD VSS
BDEC  DEC  VSS V = (v(INM) - v(INP) - v(REFP) + v(REFM) > 0.0123) ? v(VDD) : 0
SHOLD DEC  HELD CLK VSS hold
CHOLD HELD VSS 20f
EOUTP OUTP VSS HELD VSS 1
BOUTM OUTM VSS V = v(VDD) - v(HELD)
.model hold sw vt=0.6 vh=0.1 ron=100 roff=1e12
.ends avel_comp
