v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_capunits_dac.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=TA dir=inout}
L 4 -80 -90 -60 -90 {}
T {TA} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=TB dir=inout}
L 4 -80 -70 -60 -70 {}
T {TB} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=A1 dir=inout}
L 4 -80 -50 -60 -50 {}
T {A1} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A2 dir=inout}
L 4 -80 -30 -60 -30 {}
T {A2} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A3 dir=inout}
L 4 -80 -10 -60 -10 {}
T {A3} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A4 dir=inout}
L 4 -80 10 -60 10 {}
T {A4} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=A5 dir=inout}
L 4 -80 30 -60 30 {}
T {A5} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=A6 dir=inout}
L 4 -80 50 -60 50 {}
T {A6} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=A7 dir=inout}
L 4 -80 70 -60 70 {}
T {A7} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=A8 dir=inout}
L 4 -80 90 -60 90 {}
T {A8} -55 84 0 0 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=B1 dir=inout}
L 4 60 -90 80 -90 {}
T {B1} 55 -96 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=B2 dir=inout}
L 4 60 -70 80 -70 {}
T {B2} 55 -76 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=B3 dir=inout}
L 4 60 -50 80 -50 {}
T {B3} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=B4 dir=inout}
L 4 60 -30 80 -30 {}
T {B4} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=B5 dir=inout}
L 4 60 -10 80 -10 {}
T {B5} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=B6 dir=inout}
L 4 60 10 80 10 {}
T {B6} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=B7 dir=inout}
L 4 60 30 80 30 {}
T {B7} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=B8 dir=inout}
L 4 60 50 80 50 {}
T {B8} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=DUM dir=inout}
L 4 60 70 80 70 {}
T {DUM} 55 64 0 1 0.2 0.2 {}
T {@symname} 0 115 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -130 0 0 0.2 0.2 {}
