* ==============================================================================
* continued.spice    ports over continuation lines, parameters after them
* ==============================================================================

.SUBCKT avel_case_cont INP INN
+ OUTP OUTN
* a comment between continuation lines
+ VDD W=2 L=0.5
R1 INP OUTP 1k
R2 INN OUTN 1k
C1 OUTP VDD 1p
.ENDS avel_case_cont

.subckt avel_case_params A B params: W=1 L=0.15
R1 A B 1k
.ends avel_case_params
