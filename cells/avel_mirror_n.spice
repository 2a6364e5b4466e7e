* ==============================================================================
* avel_mirror_n.spice    nfet_01v8 mirror, 1:4, interdigitated
* ==============================================================================

.subckt avel_mirror_n DREF DOUT G S B
* reference, the centre unit
XMREF1 DREF G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMREF2 DREF G S B sky130_fd_pr__nfet_01v8 W=2 L=1
* output, two units either side
XMOUT1 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT2 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT3 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT4 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT5 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT6 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT7 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
XMOUT8 DOUT G S B sky130_fd_pr__nfet_01v8 W=2 L=1
* end dummies, every terminal on the bulk
XMDUMMY1 B B B B sky130_fd_pr__nfet_01v8 W=2 L=1
XMDUMMY2 B B B B sky130_fd_pr__nfet_01v8 W=2 L=1
.ends avel_mirror_n
