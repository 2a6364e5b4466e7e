v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_comp.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=inout}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INM dir=inout}
L 4 -80 -20 -60 -20 {}
T {INM} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=REFP dir=inout}
L 4 -80 0 -60 0 {}
T {REFP} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=REFM dir=inout}
L 4 -80 20 -60 20 {}
T {REFM} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=inout}
L 4 -80 40 -60 40 {}
T {CLK} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=inout}
L 4 60 -40 80 -40 {}
T {OUTP} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTM dir=inout}
L 4 60 -20 80 -20 {}
T {OUTM} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 60 0 80 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 60 20 80 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -80 0 0 0.2 0.2 {}
