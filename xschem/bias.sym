v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -60 100 -60 {}
L 4 80 -30 100 -30 {}
L 4 80 20 100 20 {}
L 4 80 50 100 50 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=AVDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=AVSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SLOW dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IB1 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=IB2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VCMI dir=out}
B 5 97.5 47.5 102.5 52.5 {name=VCMC dir=out}
T {AVDD} -15 -95 0 0 0.2 0.2 {}
T {AVSS} -15 80 0 0 0.2 0.2 {}
T {EN} -75 -47 0 0 0.2 0.2 {}
T {SLOW} -75 -17 0 0 0.2 0.2 {}
T {IB1} 75 -67 0 1 0.2 0.2 {}
T {IB2} 75 -37 0 1 0.2 0.2 {}
T {VCMI} 75 13 0 1 0.2 0.2 {}
T {VCMC} 75 43 0 1 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} -30 110 0 0 0.2 0.2 {}
