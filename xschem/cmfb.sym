v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname s=@s"
template="name=x1 s=4"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=AVDD dir=inout}
L 4 -20 -80 -20 -60 {}
T {AVDD} -17 -58 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=AVSS dir=inout}
L 4 -20 80 -20 60 {}
T {AVSS} -17 46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUTP dir=in}
L 4 -80 -40 -60 -40 {}
T {OUTP} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=OUTN dir=in}
L 4 -80 -20 -60 -20 {}
T {OUTN} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCM dir=in}
L 4 -80 0 -60 0 {}
T {VCM} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VBCM dir=in}
L 4 -80 20 -60 20 {}
T {VBCM} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CMC dir=inout}
L 4 60 -40 80 -40 {}
T {CMC} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=PA dir=in}
L 4 60 -20 80 -20 {}
T {PA} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=PAB dir=in}
L 4 60 0 80 0 {}
T {PAB} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=PB dir=in}
L 4 60 20 80 20 {}
T {PB} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=PBB dir=in}
L 4 60 40 80 40 {}
T {PBB} 55 34 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TP dir=inout}
L 4 -80 40 -60 40 {}
T {TP} -55 34 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=BP dir=inout}
L 4 0 80 0 60 {}
T {BP} 3 46 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=TN dir=inout}
L 4 20 80 20 60 {}
T {TN} 23 46 0 0 0.15 0.15 {}
B 5 37.5 77.5 42.5 82.5 {name=BN dir=inout}
L 4 40 80 40 60 {}
T {BN} 43 46 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 84 0 0 0.2 0.2 {}
