* ==============================================================================
* avel_pair_nlvt.spice    nfet_01v8_lvt pair, common centroid, p+ ring
* ==============================================================================

.subckt avel_pair_nlvt D1 D2 G1 G2 S B
* side 1
XMA1 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA2 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA3 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA4 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA5 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA6 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA7 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMA8 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
* side 2
XMB1 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB2 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB3 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB4 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB5 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB6 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB7 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMB8 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
* end dummies of both rows, every terminal on the bulk
XMDUMMY1 B B B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMDUMMY2 B B B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMDUMMY3 B B B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMDUMMY4 B B B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends avel_pair_nlvt
