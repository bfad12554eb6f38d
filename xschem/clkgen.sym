v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DVDD dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=DVSS dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
L 4 -80 40 -60 40 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
L 4 -80 60 -60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=P1 dir=out}
L 4 60 60 80 60 {}
B 5 77.5 77.5 82.5 82.5 {name=P1B dir=out}
L 4 60 80 80 80 {}
B 5 77.5 97.5 82.5 102.5 {name=P1D dir=out}
L 4 60 100 80 100 {}
B 5 77.5 117.5 82.5 122.5 {name=P1DB dir=out}
L 4 60 120 80 120 {}
B 5 77.5 137.5 82.5 142.5 {name=P2 dir=out}
L 4 60 140 80 140 {}
B 5 77.5 157.5 82.5 162.5 {name=P2B dir=out}
L 4 60 160 80 160 {}
B 5 77.5 177.5 82.5 182.5 {name=P2D dir=out}
L 4 60 180 80 180 {}
B 5 77.5 197.5 82.5 202.5 {name=P2DB dir=out}
L 4 60 200 80 200 {}
B 5 77.5 217.5 82.5 222.5 {name=CLKC dir=out}
L 4 60 220 80 220 {}
T {DVDD} -55 -6 0 0 0.15 0.15 {}
T {DVSS} -55 14 0 0 0.15 0.15 {}
T {CLK} -55 34 0 0 0.15 0.15 {}
T {EN} -55 54 0 0 0.15 0.15 {}
T {P1} 55 54 0 1 0.15 0.15 {}
T {P1B} 55 74 0 1 0.15 0.15 {}
T {P1D} 55 94 0 1 0.15 0.15 {}
T {P1DB} 55 114 0 1 0.15 0.15 {}
T {P2} 55 134 0 1 0.15 0.15 {}
T {P2B} 55 154 0 1 0.15 0.15 {}
T {P2D} 55 174 0 1 0.15 0.15 {}
T {P2DB} 55 194 0 1 0.15 0.15 {}
T {CLKC} 55 214 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 245 0 0 0.2 0.2 {}
