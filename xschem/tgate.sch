v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate} -160 -220 0 0 0.5 0.5 {}
T {wp equal to wn: cold and slow, both devices sit near threshold at 0.56 V, so neither may be the weaker} -160 160 0 0 0.25 0.25 {}
T {minimum length for the lowest on-resistance} -160 190 0 0 0.25 0.25 {}
T {sizes at the slow corner, worst over 0.45 to 0.75 V
input sampling: wn = wp = 20u, 7.1 kOhm
INT2 sampling, 200 fF adder plate: 16u, 8.9 kOhm
50 fF adder plate: 8u, 17.7 kOhm
12.5 fF adder plate: 4u, 35 kOhm} -160 220 0 0 0.25 0.25 {}
C {iopin.sym} -240 -120 0 1 {name=p1 lab=A}
C {iopin.sym} -240 -90 0 1 {name=p2 lab=B}
C {ipin.sym} -240 -50 0 0 {name=p3 lab=G}
C {ipin.sym} -240 -20 0 0 {name=p4 lab=GB}
C {iopin.sym} -240 20 0 1 {name=p5 lab=VDD}
C {iopin.sym} -240 50 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN
l=0.13u
w=\{wn\}
ng=\{ngn\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=B}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=G}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP
l=0.13u
w=\{wp\}
ng=\{ngp\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=A}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=B}
C {lab_pin.sym} -20 80 0 0 {name=l7 lab=GB}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VDD}
