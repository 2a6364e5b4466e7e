v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_fet_nlvt.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D dir=inout}
L 4 -80 -10 -60 -10 {}
T {D} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G dir=inout}
L 4 -80 10 -60 10 {}
T {G} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=S dir=inout}
L 4 60 -10 80 -10 {}
T {S} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=B dir=inout}
L 4 60 10 80 10 {}
T {B} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -50 0 0 0.2 0.2 {}
