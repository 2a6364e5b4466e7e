* ==============================================================================
* avel_fet_nlvt.spice    nfet_01v8_lvt, four fingers with end dummies
* ==============================================================================

.subckt avel_fet_nlvt D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM3 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM4 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
* end dummies, every terminal on the bulk
XMDUMMY1 B B B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMDUMMY2 B B B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends avel_fet_nlvt
