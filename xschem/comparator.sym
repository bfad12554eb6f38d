v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=AVDD dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AVSS dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DVDD dir=inout}
L 4 -80 40 -60 40 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DVSS dir=inout}
L 4 -80 60 -60 60 {}
B 5 -82.5 77.5 -77.5 82.5 {name=INP dir=in}
L 4 -80 80 -60 80 {}
B 5 -82.5 97.5 -77.5 102.5 {name=INN dir=in}
L 4 -80 100 -60 100 {}
B 5 -82.5 117.5 -77.5 122.5 {name=CLKC dir=in}
L 4 -80 120 -60 120 {}
B 5 77.5 137.5 82.5 142.5 {name=Q dir=out}
L 4 60 140 80 140 {}
B 5 77.5 157.5 82.5 162.5 {name=QB dir=out}
L 4 60 160 80 160 {}
T {AVDD} -55 -6 0 0 0.15 0.15 {}
T {AVSS} -55 14 0 0 0.15 0.15 {}
T {DVDD} -55 34 0 0 0.15 0.15 {}
T {DVSS} -55 54 0 0 0.15 0.15 {}
T {INP} -55 74 0 0 0.15 0.15 {}
T {INN} -55 94 0 0 0.15 0.15 {}
T {CLKC} -55 114 0 0 0.15 0.15 {}
T {Q} 55 134 0 1 0.15 0.15 {}
T {QB} 55 154 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 185 0 0 0.2 0.2 {}
