v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_res_ladder.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=T0 dir=inout}
L 4 -80 -160 -60 -160 {}
T {T0} -55 -166 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=T1 dir=inout}
L 4 -80 -140 -60 -140 {}
T {T1} -55 -146 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=T2 dir=inout}
L 4 -80 -120 -60 -120 {}
T {T2} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=T3 dir=inout}
L 4 -80 -100 -60 -100 {}
T {T3} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=T4 dir=inout}
L 4 -80 -80 -60 -80 {}
T {T4} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T5 dir=inout}
L 4 -80 -60 -60 -60 {}
T {T5} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T6 dir=inout}
L 4 -80 -40 -60 -40 {}
T {T6} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T7 dir=inout}
L 4 -80 -20 -60 -20 {}
T {T7} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T8 dir=inout}
L 4 -80 0 -60 0 {}
T {T8} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=T9 dir=inout}
L 4 -80 20 -60 20 {}
T {T9} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T10 dir=inout}
L 4 -80 40 -60 40 {}
T {T10} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T11 dir=inout}
L 4 -80 60 -60 60 {}
T {T11} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T12 dir=inout}
L 4 -80 80 -60 80 {}
T {T12} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T13 dir=inout}
L 4 -80 100 -60 100 {}
T {T13} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T14 dir=inout}
L 4 -80 120 -60 120 {}
T {T14} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=T15 dir=inout}
L 4 -80 140 -60 140 {}
T {T15} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T16 dir=inout}
L 4 -80 160 -60 160 {}
T {T16} -55 154 0 0 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=T17 dir=inout}
L 4 60 -160 80 -160 {}
T {T17} 55 -166 0 1 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=T18 dir=inout}
L 4 60 -140 80 -140 {}
T {T18} 55 -146 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=T19 dir=inout}
L 4 60 -120 80 -120 {}
T {T19} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=T20 dir=inout}
L 4 60 -100 80 -100 {}
T {T20} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=T21 dir=inout}
L 4 60 -80 80 -80 {}
T {T21} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=T22 dir=inout}
L 4 60 -60 80 -60 {}
T {T22} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=T23 dir=inout}
L 4 60 -40 80 -40 {}
T {T23} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=T24 dir=inout}
L 4 60 -20 80 -20 {}
T {T24} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=T25 dir=inout}
L 4 60 0 80 0 {}
T {T25} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=T26 dir=inout}
L 4 60 20 80 20 {}
T {T26} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=T27 dir=inout}
L 4 60 40 80 40 {}
T {T27} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=T28 dir=inout}
L 4 60 60 80 60 {}
T {T28} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=T29 dir=inout}
L 4 60 80 80 80 {}
T {T29} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=T30 dir=inout}
L 4 60 100 80 100 {}
T {T30} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=T31 dir=inout}
L 4 60 120 80 120 {}
T {T31} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=T32 dir=inout}
L 4 60 140 80 140 {}
T {T32} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=B dir=inout}
L 4 60 160 80 160 {}
T {B} 55 154 0 1 0.2 0.2 {}
T {@symname} 0 185 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -200 0 0 0.2 0.2 {}
