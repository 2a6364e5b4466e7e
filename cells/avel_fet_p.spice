* ==============================================================================
* avel_fet_p.spice    pfet_01v8, eight fingers with end dummies
* ==============================================================================

.subckt avel_fet_p D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM3 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM4 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM5 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM6 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM7 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM8 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
* end dummies, every terminal on the bulk
XMDUMMY1 B B B B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMDUMMY2 B B B B sky130_fd_pr__pfet_01v8 W=2 L=0.5
.ends avel_fet_p
