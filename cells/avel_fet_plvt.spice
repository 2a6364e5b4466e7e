* ==============================================================================
* avel_fet_plvt.spice    pfet_01v8_lvt, three fingers at the smallest size
* ==============================================================================

.subckt avel_fet_plvt D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XM3 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
* end dummies, every terminal on the bulk
XMDUMMY1 B B B B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMDUMMY2 B B B B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ends avel_fet_plvt
