* ==============================================================================
* no_ends.spice    subcircuit cut off before its .ends
* ==============================================================================

.subckt avel_case_open A B
R1 A B 1k
