v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate} -100 -230 0 0 0.5 0.5 {}
T {VDD and VSS reach only the bulks, MP at VDD
and MN at VSS (labels with their text hidden)} -100 -160 0 0 0.25 0.25 {}
T {wp equal to wn: cold and slow, both devices
sit near threshold at 0.56 V, so neither
may be the weaker} -100 110 0 0 0.25 0.25 {}
T {minimum length for the lowest on-resistance} -100 200 0 0 0.25 0.25 {}
T {sizes at the slow corner, worst over 0.45 to 0.75 V
input sampling: wn = wp = 20u, 7.1 kOhm
INT2 sampling, 200 fF adder plate: 16u, 8.9 kOhm
50 fF adder plate: 8u, 17.7 kOhm
12.5 fF adder plate: 4u, 35 kOhm} -100 240 0 0 0.25 0.25 {}
C {iopin.sym} -100 -70 0 1 {name=p1 lab=A}
C {iopin.sym} 360 70 0 0 {name=p2 lab=B}
C {ipin.sym} -100 0 0 0 {name=p3 lab=G}
C {ipin.sym} 360 0 0 1 {name=p4 lab=GB}
C {iopin.sym} 360 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 40 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=\{wn\}
ng=\{ngn\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VSS hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 1 {name=MP
l=0.13u
w=\{wp\}
ng=\{ngp\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l2 lab=VDD hide_texts=true}
N -100 -70 20 -70 {}
N 20 -70 20 -30 {}
N 20 -70 240 -70 {}
N 240 -70 240 -30 {}
N 20 30 20 70 {}
N 20 70 240 70 {}
N 240 30 240 70 {}
N 240 70 360 70 {}
N -100 0 -20 0 {}
N 280 0 360 0 {}
