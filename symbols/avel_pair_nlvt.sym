v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_pair_nlvt.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D1 dir=inout}
L 4 -80 -20 -60 -20 {}
T {D1} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D2 dir=inout}
L 4 -80 0 -60 0 {}
T {D2} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G1 dir=inout}
L 4 -80 20 -60 20 {}
T {G1} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=G2 dir=inout}
L 4 60 -20 80 -20 {}
T {G2} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout}
L 4 60 0 80 0 {}
T {S} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
L 4 60 20 80 20 {}
T {B} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -60 0 0 0.2 0.2 {}
