v {xschem version=3.4.5 file_version=1.2}
K {type=primitive format="@name @pinlist @symname" template="name=x1" generated="avel.views.symbol from cells/avel_tgate_lvt.spice"}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
L 4 -80 -20 -60 -20 {}
T {A} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=Z dir=inout}
L 4 -80 0 -60 0 {}
T {Z} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=inout}
L 4 -80 20 -60 20 {}
T {EN} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ENB dir=inout}
L 4 60 -20 80 -20 {}
T {ENB} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 60 0 80 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 60 20 80 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -60 0 0 0.2 0.2 {}
