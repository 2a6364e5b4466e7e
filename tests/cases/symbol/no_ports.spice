* ==============================================================================
* no_ports.spice    subcircuit with parameters and no ports
* ==============================================================================

.subckt avel_case_bare W=1
.ends avel_case_bare
