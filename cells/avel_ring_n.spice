* ==============================================================================
* avel_ring_n.spice    nfet_01v8_lvt in a p+ guard ring
* ==============================================================================

.subckt avel_ring_n D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XM3 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XM4 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
* end dummies, every terminal on the bulk
XMDUMMY1 B B B B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMDUMMY2 B B B B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
.ends avel_ring_n
