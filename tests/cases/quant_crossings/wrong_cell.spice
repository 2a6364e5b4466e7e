* made-up netlist of the quant_crossings tests, whose comparator is named avel_cmp
.subckt avel_cmp INP INM REFP REFM CLK OUTP OUTM VDD VSS
XT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
.ends avel_cmp
