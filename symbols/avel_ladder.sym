v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_ladder.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=T9 dir=inout}
L 4 -80 -50 -60 -50 {}
T {T9} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=T11 dir=inout}
L 4 -80 -30 -60 -30 {}
T {T11} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=T13 dir=inout}
L 4 -80 -10 -60 -10 {}
T {T13} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=T15 dir=inout}
L 4 -80 10 -60 10 {}
T {T15} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=T17 dir=inout}
L 4 -80 30 -60 30 {}
T {T17} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=T19 dir=inout}
L 4 -80 50 -60 50 {}
T {T19} -55 44 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=T21 dir=inout}
L 4 60 -50 80 -50 {}
T {T21} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=T23 dir=inout}
L 4 60 -30 80 -30 {}
T {T23} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VCM dir=inout}
L 4 60 -10 80 -10 {}
T {VCM} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
L 4 60 10 80 10 {}
T {VDD} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
L 4 60 30 80 30 {}
T {VSS} 55 24 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -90 0 0 0.2 0.2 {}
