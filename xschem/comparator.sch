v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -60 -140 0 0 0.5 0.5 {}
C {iopin.sym} 110 0 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 110 680 0 1 {name=p2 lab=AVSS}
C {iopin.sym} 1260 -30 0 1 {name=p3 lab=DVDD}
C {iopin.sym} 1260 0 0 1 {name=p4 lab=DVSS}
C {ipin.sym} 300 480 0 0 {name=p5 lab=INP}
C {ipin.sym} 760 480 0 1 {name=p6 lab=INN}
C {ipin.sym} 360 600 0 0 {name=p7 lab=CLKC}
C {opin.sym} 1440 130 0 0 {name=p8 lab=Q}
C {opin.sym} 1440 280 0 0 {name=p9 lab=QB}
T {StrongARM stage} 360 -120 0 0 0.3 0.3 {}
N 110 0 190 0 {}
N 190 0 400 0 {}
N 400 0 640 0 {}
N 640 0 850 0 {}
N 110 680 520 680 {}
N 520 680 640 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mtail
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 600 480 600 {}
N 520 540 520 570 {}
N 520 600 520 630 {}
N 520 630 520 680 {}
T {tail: 1 mV decided in about 1.1 ns
when slow and cold, no static current} 680 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 0 {name=Minp
l=0.2u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 480 360 480 {}
N 400 480 520 480 {}
N 400 510 400 540 {}
N 400 540 520 540 {}
T {input pair, longer than
minimum for offset} 160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 1 {name=Minn
l=0.2u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 480 760 480 {}
N 640 480 520 480 {}
N 640 510 640 540 {}
N 520 540 640 540 {}
N 520 480 520 460 {}
C {lab_pin.sym} 520 460 0 1 {name=l1 lab=AVSS}
T {matches Minp} 780 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 1 {name=Mlatchp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 260 470 260 {}
N 400 260 340 260 {}
N 400 290 400 360 {}
N 400 360 400 450 {}
C {lab_pin.sym} 340 260 0 0 {name=l2 lab=AVSS}
T {regenerating pair} 250 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=Mlatchn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 600 260 570 260 {}
N 640 260 700 260 {}
N 640 290 640 360 {}
N 640 360 640 450 {}
C {lab_pin.sym} 700 260 0 1 {name=l3 lab=AVSS}
T {matches Mlatchp} 680 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 1 {name=Mloadp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 0 400 30 {}
N 400 30 400 60 {}
N 440 60 470 60 {}
N 470 60 470 150 {}
N 470 150 470 260 {}
N 400 90 400 110 {}
N 400 110 400 130 {}
N 400 130 400 230 {}
N 400 130 570 130 {}
T {regenerating PMOS, equal to the NMOS pair} 300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=Mloadn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 0 640 30 {}
N 640 30 640 60 {}
N 600 60 570 60 {}
N 570 60 570 130 {}
N 570 130 570 210 {}
N 570 210 570 260 {}
N 640 90 640 110 {}
N 640 110 640 150 {}
N 640 150 640 230 {}
N 640 150 470 150 {}
N 570 210 960 210 {}
T {matches Mloadp} 600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 60 0 0 {name=Mresetap
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 190 0 190 30 {}
N 190 30 190 60 {}
N 190 90 190 110 {}
N 190 110 290 110 {}
N 290 110 400 110 {}
C {lab_pin.sym} 150 60 0 0 {name=l4 lab=CLKC}
T {small precharge, only the
node capacitance to charge} 110 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 60 0 1 {name=Mresetan
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 850 0 850 30 {}
N 850 30 850 60 {}
N 850 90 850 110 {}
N 640 110 700 110 {}
N 700 110 850 110 {}
N 850 110 1000 110 {}
C {lab_pin.sym} 890 60 0 1 {name=l5 lab=CLKC}
T {matches Mresetap} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 310 0 1 {name=Mresetdp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 310 220 280 {}
N 220 280 220 270 {}
N 220 340 220 360 {}
N 220 360 290 360 {}
N 290 360 400 360 {}
C {lab_pin.sym} 220 270 0 0 {name=l6 lab=AVDD}
C {lab_pin.sym} 260 310 0 1 {name=l7 lab=CLKC}
T {clears the tail-side nodes,
so no decision is remembered} 100 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 310 0 0 {name=Mresetdn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 310 820 280 {}
N 820 280 820 270 {}
N 820 340 820 360 {}
N 820 360 720 360 {}
N 720 360 640 360 {}
C {lab_pin.sym} 820 270 0 1 {name=l8 lab=AVDD}
C {lab_pin.sym} 780 310 0 0 {name=l9 lab=CLKC}
T {matches Mresetdp} 840 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 590 0 0 {name=cw0 model=cparasitic C=1f spiceprefix=X}
N 640 540 640 560 {}
N 640 620 640 680 {}
C {sg13g2_pr/cap_cpara.sym} 290 410 0 0 {name=cw1 model=cparasitic C=1f spiceprefix=X}
N 290 360 290 380 {}
C {lab_pin.sym} 290 440 0 1 {name=l10 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 720 410 0 0 {name=cw2 model=cparasitic C=1f spiceprefix=X}
N 720 360 720 380 {}
C {lab_pin.sym} 720 440 0 1 {name=l11 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 290 160 0 0 {name=cw3 model=cparasitic C=2f spiceprefix=X}
N 290 110 290 130 {}
C {lab_pin.sym} 290 190 0 1 {name=l12 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 700 160 0 0 {name=cw4 model=cparasitic C=2f spiceprefix=X}
N 700 110 700 130 {}
C {lab_pin.sym} 700 190 0 1 {name=l13 lab=AVSS}
T {set-reset latch, holds the decision through precharge} 960 -120 0 0 0.3 0.3 {}
T {digital cells on DVDD and DVSS} 1280 -30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 300 0 0 {name=xsetp VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 960 210 960 300 {}
N 960 300 1000 300 {}
N 1080 300 1110 300 {}
N 1110 300 1240 300 {}
T {equal loads on both outputs, because a latch
gate there adds state-dependent Miller charge
and offset} 960 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 110 0 0 {name=xsetn VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 1080 110 1110 110 {}
N 1110 110 1240 110 {}
T {matches xsetp} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1110 350 0 0 {name=cw5 model=cparasitic C=1f spiceprefix=X}
N 1110 300 1110 320 {}
C {lab_pin.sym} 1110 380 0 1 {name=l14 lab=DVSS}
C {sg13g2_pr/cap_cpara.sym} 1110 160 0 0 {name=cw6 model=cparasitic C=1f spiceprefix=X}
N 1110 110 1110 130 {}
C {lab_pin.sym} 1110 190 0 1 {name=l15 lab=DVSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 130 0 0 {name=xlatchq VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 1360 130 1380 130 {}
N 1380 130 1440 130 {}
N 1380 130 1380 180 {}
N 1380 180 1220 180 {}
N 1220 180 1220 260 {}
N 1220 260 1240 260 {}
T {smallest NOR: drives only the DAC logic} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 280 2 1 {name=xlatchqb VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 1360 280 1400 280 {}
N 1400 280 1440 280 {}
N 1400 280 1400 220 {}
N 1400 220 1200 220 {}
N 1200 220 1200 150 {}
N 1200 150 1240 150 {}
T {matches xlatchq} 1240 350 0 0 0.2 0.2 {}
