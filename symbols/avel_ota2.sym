v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_ota2.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=inout}
L 4 -80 -60 -60 -60 {}
T {INP} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INM dir=inout}
L 4 -80 -40 -60 -40 {}
T {INM} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=OUTP dir=inout}
L 4 -80 -20 -60 -20 {}
T {OUTP} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUTM dir=inout}
L 4 -80 0 -60 0 {}
T {OUTM} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VCM dir=inout}
L 4 -80 20 -60 20 {}
T {VCM} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=inout}
L 4 -80 40 -60 40 {}
T {VBP} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RST dir=inout}
L 4 -80 60 -60 60 {}
T {RST} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=RSTB dir=inout}
L 4 60 -60 80 -60 {}
T {RSTB} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=PH1 dir=inout}
L 4 60 -40 80 -40 {}
T {PH1} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=PH1B dir=inout}
L 4 60 -20 80 -20 {}
T {PH1B} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=PH2 dir=inout}
L 4 60 0 80 0 {}
T {PH2} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=PH2B dir=inout}
L 4 60 20 80 20 {}
T {PH2B} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 60 40 80 40 {}
T {VDD} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 60 60 80 60 {}
T {VSS} 55 54 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -100 0 0 0.2 0.2 {}
