v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota} -400 -420 0 0 0.5 0.5 {}
T {Signal and bias devices scale with s through m, and s = 1 is a quarter of the full OTA. The EN inverter and clamps stay at m = 1} -400 -360 0 0 0.25 0.25 {}
T {Each booster holds its folding node at the NCX replica level, so the sinks see the drain voltage of their replicas} -400 -330 0 0 0.25 0.25 {}
T {EN low pulls every PMOS gate to AVDD and every NMOS gate to AVSS, so only leakage flows} -400 -300 0 0 0.25 0.25 {}
T {CMC is left to the CMFB, whose capacitors hold it through power-down} -400 -270 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -400 -170 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -80 0 1 {name=p5 lab=OUTP}
C {opin.sym} -400 -50 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=CMC}
C {opin.sym} -400 10 0 1 {name=p8 lab=VBCM}
C {iopin.sym} -400 40 0 1 {name=p9 lab=IB}
C {ipin.sym} -400 70 0 0 {name=p10 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB
l=1u
w=4u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=AVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
T {IB diode, unit of every PMOS mirror} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPT
l=1u
w=4u
ng=1
m=\{s*8\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=AVDD}
T {tail, 8 units for the input gm} 280 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1
l=0.4u
w=12u
ng=2
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=FN}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=TAIL}
T {input, wide for weak inversion gm and tail headroom} 600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2
l=0.4u
w=12u
ng=2
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=FP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=TAIL}
T {input, matched to MP1} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNSP
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=FP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=AVSS}
T {fixed half of the folding sink} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNSN
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=FN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=AVSS}
T {fixed half of the folding sink} 1560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNKP
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=FP}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=CMC}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=AVSS}
T {common-mode half of the sink} -40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MNKN
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 210 0 1 {name=l29 lab=FN}
C {lab_pin.sym} 300 240 0 0 {name=l30 lab=CMC}
C {lab_pin.sym} 340 270 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 340 240 0 1 {name=l32 lab=AVSS}
T {common-mode half of the sink} 280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MNCP
l=0.6u
w=6u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 210 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 620 240 0 0 {name=l34 lab=NGP}
C {lab_pin.sym} 660 270 0 1 {name=l35 lab=FP}
C {lab_pin.sym} 660 240 0 1 {name=l36 lab=AVSS}
T {NMOS cascode, its gate driven by the booster} 600 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MNCN
l=0.6u
w=6u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 210 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 940 240 0 0 {name=l38 lab=NGN}
C {lab_pin.sym} 980 270 0 1 {name=l39 lab=FN}
C {lab_pin.sym} 980 240 0 1 {name=l40 lab=AVSS}
T {NMOS cascode, its gate driven by the booster} 920 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=MPSP
l=1u
w=4u
ng=1
m=\{s*4\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 1260 240 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1300 210 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 1300 240 0 1 {name=l44 lab=AVDD}
T {top source, 4 units set the slew current} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MPSN
l=1u
w=4u
ng=1
m=\{s*4\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1620 210 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 1620 240 0 1 {name=l48 lab=AVDD}
T {top source, 4 units set the slew current} 1560 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPCP
l=0.3u
w=4u
ng=1
m=\{s*2\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=PC}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=AVDD}
T {PMOS cascode, weak inversion for swing} -40 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MPCN
l=0.3u
w=4u
ng=1
m=\{s*2\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 510 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 300 480 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 340 450 0 1 {name=l55 lab=SN}
C {lab_pin.sym} 340 480 0 1 {name=l56 lab=AVDD}
T {PMOS cascode, weak inversion for swing} 280 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MPL1
l=1u
w=4u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 510 0 1 {name=l57 lab=NB}
C {lab_pin.sym} 620 480 0 0 {name=l58 lab=IB}
C {lab_pin.sym} 660 450 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 660 480 0 1 {name=l60 lab=AVDD}
T {one unit feeds the NB replica} 600 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNL1C
l=0.6u
w=3u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 0 1 {name=l61 lab=NB}
C {lab_pin.sym} 940 480 0 0 {name=l62 lab=NC}
C {lab_pin.sym} 980 510 0 1 {name=l63 lab=L1}
C {lab_pin.sym} 980 480 0 1 {name=l64 lab=AVSS}
T {cascode replica, wide because narrow devices sit at a higher threshold} 920 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MNL1
l=1u
w=1u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 450 0 1 {name=l65 lab=L1}
C {lab_pin.sym} 1260 480 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 1300 510 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 1300 480 0 1 {name=l68 lab=AVSS}
T {one sink unit, same geometry as the sinks} 1240 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MPL2
l=1u
w=4u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 510 0 1 {name=l69 lab=L2P}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1620 450 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} 1620 480 0 1 {name=l72 lab=AVDD}
T {one unit of the top source} 1560 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPL2C
l=0.3u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=VBCM}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=L2P}
C {lab_pin.sym} 20 720 0 1 {name=l76 lab=AVDD}
T {cascode copies the drain voltage of the top sources} -40 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MNL2C
l=0.6u
w=3u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 690 0 1 {name=l77 lab=VBCM}
C {lab_pin.sym} 300 720 0 0 {name=l78 lab=NC}
C {lab_pin.sym} 340 750 0 1 {name=l79 lab=L2}
C {lab_pin.sym} 340 720 0 1 {name=l80 lab=AVSS}
T {cascode replica, wide because narrow devices sit at a higher threshold} 280 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MNL2
l=1u
w=1u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 690 0 1 {name=l81 lab=L2}
C {lab_pin.sym} 620 720 0 0 {name=l82 lab=VBCM}
C {lab_pin.sym} 660 750 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 660 720 0 1 {name=l84 lab=AVSS}
T {one sink unit, replica of the CMC half} 600 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MPL3
l=1u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 1 {name=l85 lab=NC}
C {lab_pin.sym} 940 720 0 0 {name=l86 lab=IB}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=AVDD}
C {lab_pin.sym} 980 720 0 1 {name=l88 lab=AVDD}
T {half unit feeds the NC stack} 920 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=MNL3
l=0.6u
w=1.5u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 690 0 1 {name=l89 lab=NC}
C {lab_pin.sym} 1260 720 0 0 {name=l90 lab=NC}
C {lab_pin.sym} 1300 750 0 1 {name=l91 lab=NCX}
C {lab_pin.sym} 1300 720 0 1 {name=l92 lab=AVSS}
T {cascode replica diode} 1240 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MNL5
l=0.5u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 690 0 1 {name=l93 lab=NCX}
C {lab_pin.sym} 1580 720 0 0 {name=l94 lab=NCX}
C {lab_pin.sym} 1620 750 0 1 {name=l95 lab=AVSS}
C {lab_pin.sym} 1620 720 0 1 {name=l96 lab=AVSS}
T {booster replica diode, so NCX matches the folding nodes} 1560 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNBP
l=0.5u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=NGP}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=FP}
C {lab_pin.sym} 20 990 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=AVSS}
T {booster, width trades swing when cold against sink headroom when hot} -40 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=MNBN
l=0.5u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 930 0 1 {name=l101 lab=NGN}
C {lab_pin.sym} 300 960 0 0 {name=l102 lab=FN}
C {lab_pin.sym} 340 990 0 1 {name=l103 lab=AVSS}
C {lab_pin.sym} 340 960 0 1 {name=l104 lab=AVSS}
T {booster, width trades swing when cold against sink headroom when hot} 280 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 960 0 0 {name=MPBP
l=1u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 990 0 1 {name=l105 lab=NGP}
C {lab_pin.sym} 620 960 0 0 {name=l106 lab=IB}
C {lab_pin.sym} 660 930 0 1 {name=l107 lab=AVDD}
C {lab_pin.sym} 660 960 0 1 {name=l108 lab=AVDD}
T {half unit loads the booster} 600 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPBN
l=1u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 990 0 1 {name=l109 lab=NGN}
C {lab_pin.sym} 940 960 0 0 {name=l110 lab=IB}
C {lab_pin.sym} 980 930 0 1 {name=l111 lab=AVDD}
C {lab_pin.sym} 980 960 0 1 {name=l112 lab=AVDD}
T {half unit loads the booster} 920 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MNL4
l=1u
w=0.5u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 930 0 1 {name=l113 lab=PC}
C {lab_pin.sym} 1260 960 0 0 {name=l114 lab=NB}
C {lab_pin.sym} 1300 990 0 1 {name=l115 lab=AVSS}
C {lab_pin.sym} 1300 960 0 1 {name=l116 lab=AVSS}
T {half unit pulls the PC diode} 1240 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MPL4
l=2u
w=0.5u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 990 0 1 {name=l117 lab=PC}
C {lab_pin.sym} 1580 960 0 0 {name=l118 lab=PC}
C {lab_pin.sym} 1620 930 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} 1620 960 0 1 {name=l120 lab=AVDD}
T {long diode drops PC by the source headroom} 1560 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 1 {name=l121 lab=ENB}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=AVDD}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=AVDD}
T {minimum inverter} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1170 0 1 {name=l125 lab=ENB}
C {lab_pin.sym} 300 1200 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 340 1230 0 1 {name=l127 lab=AVSS}
C {lab_pin.sym} 340 1200 0 1 {name=l128 lab=AVSS}
T {minimum inverter} 280 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MPXB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1230 0 1 {name=l129 lab=IB}
C {lab_pin.sym} 620 1200 0 0 {name=l130 lab=EN}
C {lab_pin.sym} 660 1170 0 1 {name=l131 lab=AVDD}
C {lab_pin.sym} 660 1200 0 1 {name=l132 lab=AVDD}
T {clamp, only needs to beat leakage} 600 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPXC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1230 0 1 {name=l133 lab=PC}
C {lab_pin.sym} 940 1200 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 980 1170 0 1 {name=l135 lab=AVDD}
C {lab_pin.sym} 980 1200 0 1 {name=l136 lab=AVDD}
T {clamp, only needs to beat leakage} 920 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MNXB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1170 0 1 {name=l137 lab=NB}
C {lab_pin.sym} 1260 1200 0 0 {name=l138 lab=ENB}
C {lab_pin.sym} 1300 1230 0 1 {name=l139 lab=AVSS}
C {lab_pin.sym} 1300 1200 0 1 {name=l140 lab=AVSS}
T {clamp, only needs to beat leakage} 1240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNXC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 1 {name=l141 lab=NC}
C {lab_pin.sym} 1580 1200 0 0 {name=l142 lab=ENB}
C {lab_pin.sym} 1620 1230 0 1 {name=l143 lab=AVSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l144 lab=AVSS}
T {clamp, only needs to beat leakage} 1560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNXV
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 0 1 {name=l145 lab=VBCM}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 20 1470 0 1 {name=l147 lab=AVSS}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=AVSS}
T {clamp, only needs to beat leakage} -40 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=MNXF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1410 0 1 {name=l149 lab=FP}
C {lab_pin.sym} 300 1440 0 0 {name=l150 lab=ENB}
C {lab_pin.sym} 340 1470 0 1 {name=l151 lab=AVSS}
C {lab_pin.sym} 340 1440 0 1 {name=l152 lab=AVSS}
T {clamp, minimum to spare the folding node} 280 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MNXG
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1410 0 1 {name=l153 lab=FN}
C {lab_pin.sym} 620 1440 0 0 {name=l154 lab=ENB}
C {lab_pin.sym} 660 1470 0 1 {name=l155 lab=AVSS}
C {lab_pin.sym} 660 1440 0 1 {name=l156 lab=AVSS}
T {clamp, minimum to spare the folding node} 600 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MNXD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1410 0 1 {name=l157 lab=NCX}
C {lab_pin.sym} 940 1440 0 0 {name=l158 lab=ENB}
C {lab_pin.sym} 980 1470 0 1 {name=l159 lab=AVSS}
C {lab_pin.sym} 980 1440 0 1 {name=l160 lab=AVSS}
T {clamp, only needs to beat leakage} 920 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MNXP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1410 0 1 {name=l161 lab=NGP}
C {lab_pin.sym} 1260 1440 0 0 {name=l162 lab=ENB}
C {lab_pin.sym} 1300 1470 0 1 {name=l163 lab=AVSS}
C {lab_pin.sym} 1300 1440 0 1 {name=l164 lab=AVSS}
T {clamp, only needs to beat leakage} 1240 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MNXN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1410 0 1 {name=l165 lab=NGN}
C {lab_pin.sym} 1580 1440 0 0 {name=l166 lab=ENB}
C {lab_pin.sym} 1620 1470 0 1 {name=l167 lab=AVSS}
C {lab_pin.sym} 1620 1440 0 1 {name=l168 lab=AVSS}
T {clamp, only needs to beat leakage} 1560 1490 0 0 0.15 0.15 {}
