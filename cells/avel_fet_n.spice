* ==============================================================================
* avel_fet_n.spice    nfet_01v8, two fingers at the smallest size
* ==============================================================================

.subckt avel_fet_n D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends avel_fet_n
