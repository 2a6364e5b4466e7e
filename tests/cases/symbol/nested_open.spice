* ==============================================================================
* nested_open.spice    inner subcircuit closed, outer one cut off
* ==============================================================================

.subckt avel_case_outer A B
.subckt avel_case_inner X Y
R1 X Y 1k
.ends avel_case_inner
X1 A B avel_case_inner
