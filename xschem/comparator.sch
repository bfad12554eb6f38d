v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -200 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -400 -270 0 1 {name=p2 lab=AVSS}
C {iopin.sym} -400 -240 0 1 {name=p3 lab=DVDD}
C {iopin.sym} -400 -210 0 1 {name=p4 lab=DVSS}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=CLKC}
C {opin.sym} -300 -90 0 1 {name=p8 lab=Q}
C {opin.sym} -300 -60 0 1 {name=p9 lab=QB}
T {StrongARM stage} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mtail
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l11 lab=CLKC}
C {lab_pin.sym} 320 330 0 1 {name=l12 lab=AVSS}
C {lab_pin.sym} 320 300 0 1 {name=l13 lab=AVSS}
T {tail: 1 mV decided in about 1.1 ns when slow and cold, no static current} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Minp
l=0.2u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l14 lab=dp}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 220 230 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l17 lab=AVSS}
T {input pair, longer than minimum for offset} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Minn
l=0.2u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 1 {name=l18 lab=dn}
C {lab_pin.sym} 480 200 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 520 230 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l21 lab=AVSS}
T {matches Minp} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mlatchp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l22 lab=ap}
C {lab_pin.sym} 180 100 0 0 {name=l23 lab=an}
C {lab_pin.sym} 220 130 0 1 {name=l24 lab=dp}
C {lab_pin.sym} 220 100 0 1 {name=l25 lab=AVSS}
T {regenerating pair} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mlatchn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l26 lab=an}
C {lab_pin.sym} 480 100 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 520 130 0 1 {name=l28 lab=dn}
C {lab_pin.sym} 520 100 0 1 {name=l29 lab=AVSS}
T {matches Mlatchp} 560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mloadp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l30 lab=AVDD}
C {lab_pin.sym} 180 0 0 0 {name=l31 lab=an}
C {lab_pin.sym} 220 30 0 1 {name=l32 lab=ap}
C {lab_pin.sym} 220 0 0 1 {name=l33 lab=AVDD}
T {regenerating PMOS, equal to the NMOS pair} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mloadn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l34 lab=AVDD}
C {lab_pin.sym} 480 0 0 0 {name=l35 lab=ap}
C {lab_pin.sym} 520 30 0 1 {name=l36 lab=an}
C {lab_pin.sym} 520 0 0 1 {name=l37 lab=AVDD}
T {matches Mloadp} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mresetap
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l38 lab=AVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l39 lab=CLKC}
C {lab_pin.sym} 20 -70 0 1 {name=l40 lab=ap}
C {lab_pin.sym} 20 -100 0 1 {name=l41 lab=AVDD}
T {small precharge, only the node capacitance to charge} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=Mresetan
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=l42 lab=AVDD}
C {lab_pin.sym} 680 -100 0 0 {name=l43 lab=CLKC}
C {lab_pin.sym} 720 -70 0 1 {name=l44 lab=an}
C {lab_pin.sym} 720 -100 0 1 {name=l45 lab=AVDD}
T {matches Mresetap} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mresetdp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l46 lab=AVDD}
C {lab_pin.sym} -20 100 0 0 {name=l47 lab=CLKC}
C {lab_pin.sym} 20 130 0 1 {name=l48 lab=dp}
C {lab_pin.sym} 20 100 0 1 {name=l49 lab=AVDD}
T {clears the tail-side nodes, so no decision is remembered} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mresetdn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} 680 100 0 0 {name=l51 lab=CLKC}
C {lab_pin.sym} 720 130 0 1 {name=l52 lab=dn}
C {lab_pin.sym} 720 100 0 1 {name=l53 lab=AVDD}
T {matches Mresetdp} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=cw0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 900 330 0 1 {name=l55 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 960 300 0 0 {name=cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l56 lab=dp}
C {lab_pin.sym} 960 330 0 1 {name=l57 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1020 300 0 0 {name=cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l58 lab=dn}
C {lab_pin.sym} 1020 330 0 1 {name=l59 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1080 300 0 0 {name=cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 270 0 1 {name=l60 lab=ap}
C {lab_pin.sym} 1080 330 0 1 {name=l61 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1140 300 0 0 {name=cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l62 lab=an}
C {lab_pin.sym} 1140 330 0 1 {name=l63 lab=AVSS}
T {set-reset latch, holds the decision through precharge} -200 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 550 0 0 {name=xsetp VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} -40 550 0 0 {name=l64 lab=ap}
C {lab_pin.sym} 40 550 0 1 {name=l65 lab=set}
T {equal loads on both outputs, because a latch gate there adds state-dependent Miller charge and offset} -40 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 700 0 0 {name=xsetn VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} -40 700 0 0 {name=l66 lab=an}
C {lab_pin.sym} 40 700 0 1 {name=l67 lab=reset}
T {matches xsetp} -40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l68 lab=set}
C {lab_pin.sym} 100 630 0 1 {name=l69 lab=DVSS}
C {sg13g2_pr/cap_cpara.sym} 100 750 0 0 {name=cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 720 0 1 {name=l70 lab=reset}
C {lab_pin.sym} 100 780 0 1 {name=l71 lab=DVSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 550 0 0 {name=xlatchq VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 240 530 0 0 {name=l72 lab=reset}
C {lab_pin.sym} 240 570 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 360 550 0 1 {name=l74 lab=Q}
T {smallest NOR: drives only the DAC logic} 260 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 700 0 0 {name=xlatchqb VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 240 680 0 0 {name=l75 lab=set}
C {lab_pin.sym} 240 720 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 360 700 0 1 {name=l77 lab=QB}
T {matches xlatchq} 260 730 0 0 0.2 0.2 {}
