* ==============================================================================
* avel_fet_nwide.spice    nfet_01v8, one wide finger
* ==============================================================================

.subckt avel_fet_nwide D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=5 L=1
.ends avel_fet_nwide
