* three nets of a small extracted cell, written for tests/test_wiring.py
.subckt three A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 2.5e-15
C1 A B 1.5f
C2 B VSS 0.004p
+
C3 VSS A 1e-15
.ends three
