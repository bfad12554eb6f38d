v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota} -110 18 0 0 0.5 0.5 {}
T {Folded cascode: PMOS input pair MP1, MP2 with the tail MPT, PMOS sources
and cascodes on top, NMOS cascodes boosted by MNBP, MNBN, NMOS sinks below} -120 440 0 0 0.2 0.2 {}
T {Signal and bias devices scale with s through m, and s = 1 is a quarter of
the full OTA. The EN inverter and clamps stay at m = 1} -120 470 0 0 0.2 0.2 {}
T {Each booster holds its folding node at the NCX replica level, so the sinks
see the drain voltage of their replicas} -120 500 0 0 0.2 0.2 {}
T {EN low pulls every PMOS gate to AVDD and every NMOS gate to AVSS,
so only leakage flows} -120 530 0 0 0.2 0.2 {}
T {CMC is left to the CMFB, whose capacitors hold it through power-down} -120 560 0 0 0.2 0.2 {}
T {Bulks: NMOS at AVSS, PMOS at AVDD, input pair at TAIL (hidden labels)} -120 578 0 0 0.2 0.2 {}
T {Bias: IB mirror, NC and NCX replicas, NB and PC cascode bias, VBCM replica of the output branch, EN inverter and clamps} -120 642 0 0 0.25 0.25 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -40 620 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -20 210 0 0 {name=p3 lab=INP}
C {ipin.sym} 200 210 0 0 {name=p4 lab=INN}
C {opin.sym} 540 210 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1140 210 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 660 510 0 0 {name=p7 lab=CMC}
C {opin.sym} 1540 965 0 0 {name=p8 lab=VBCM}
C {iopin.sym} -80 830 0 1 {name=p9 lab=IB}
C {ipin.sym} -20 1100 0 0 {name=p10 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPB
l=1u
w=4u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 760 0 1 {name=b1 lab=AVDD hide_texts=true}
T {IB diode, unit of
every PMOS mirror} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MPT
l=1u
w=4u
ng=1
m=\{s*8\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 60 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 120 60 0 1 {name=b2 lab=AVDD hide_texts=true}
T {tail, 8 units
for the input gm} 130 98 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=MP1
l=0.4u
w=12u
ng=2
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=b3 lab=TAIL hide_texts=true}
T {input, wide for weak
inversion gm and
tail headroom} 30 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 210 0 0 {name=MP2
l=0.4u
w=12u
ng=2
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 210 0 1 {name=b4 lab=TAIL hide_texts=true}
T {input, matched
to MP1} 250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 510 0 0 {name=MNSP
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 510 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 480 510 0 1 {name=b5 lab=AVSS hide_texts=true}
T {fixed half of the
folding sink} 490 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 510 0 0 {name=MNSN
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 510 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 1080 510 0 1 {name=b6 lab=AVSS hide_texts=true}
T {fixed half of the
folding sink} 1090 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 510 0 0 {name=MNKP
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 510 0 1 {name=b7 lab=AVSS hide_texts=true}
T {common-mode half
of the sink} 710 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 510 0 0 {name=MNKN
l=1u
w=1u
ng=1
m=\{s*4\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 510 0 0 {name=l4 lab=CMC}
C {lab_pin.sym} 1300 510 0 1 {name=b8 lab=AVSS hide_texts=true}
T {common-mode half
of the sink} 1310 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 270 0 1 {name=MNCP
l=0.6u
w=6u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=b9 lab=AVSS hide_texts=true}
T {NMOS cascode, its gate
driven by the booster} 535 226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 270 0 1 {name=MNCN
l=0.6u
w=6u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 270 0 0 {name=b10 lab=AVSS hide_texts=true}
T {NMOS cascode, its gate
driven by the booster} 1135 226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 60 0 0 {name=MPSP
l=1u
w=4u
ng=1
m=\{s*4\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 60 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 480 60 0 1 {name=b11 lab=AVDD hide_texts=true}
T {top source, 4 units
set the slew current} 490 97 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 60 0 0 {name=MPSN
l=1u
w=4u
ng=1
m=\{s*4\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 60 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 1080 60 0 1 {name=b12 lab=AVDD hide_texts=true}
T {top source, 4 units
set the slew current} 1090 97 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 150 0 0 {name=MPCP
l=0.3u
w=4u
ng=1
m=\{s*2\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 150 0 0 {name=l7 lab=PC}
C {lab_pin.sym} 480 150 0 1 {name=b13 lab=AVDD hide_texts=true}
T {PMOS cascode,
weak inversion
for swing} 340 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 150 0 0 {name=MPCN
l=0.3u
w=4u
ng=1
m=\{s*2\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 150 0 0 {name=l8 lab=PC}
C {lab_pin.sym} 1080 150 0 1 {name=b14 lab=AVDD hide_texts=true}
T {PMOS cascode,
weak inversion
for swing} 940 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MPL1
l=1u
w=4u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 760 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 640 760 0 1 {name=b15 lab=AVDD hide_texts=true}
T {one unit feeds the NB replica} 650 797 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 900 0 0 {name=MNL1C
l=0.6u
w=3u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 900 0 1 {name=b16 lab=AVSS hide_texts=true}
T {cascode replica, wide
because narrow devices
sit at a higher threshold} 760 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1170 0 1 {name=MNL1
l=1u
w=1u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1170 0 0 {name=b17 lab=AVSS hide_texts=true}
T {one sink unit, same
geometry as the sinks} 690 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 760 0 0 {name=MPL2
l=1u
w=4u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 760 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 1380 760 0 1 {name=b18 lab=AVDD hide_texts=true}
T {one unit of the top source} 1390 797 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 900 0 0 {name=MPL2C
l=0.3u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 900 0 1 {name=b19 lab=AVDD hide_texts=true}
T {cascode copies the
drain voltage of
the top sources} 1200 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1030 0 0 {name=MNL2C
l=0.6u
w=3u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1030 0 0 {name=l11 lab=NC}
C {lab_pin.sym} 1380 1030 0 1 {name=b20 lab=AVSS hide_texts=true}
T {cascode replica, wide
because narrow devices
sit at a higher threshold} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1170 0 1 {name=MNL2
l=1u
w=1u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1170 0 0 {name=b21 lab=AVSS hide_texts=true}
T {one sink unit,
replica of the
CMC half} 1390 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 760 0 0 {name=MPL3
l=1u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 760 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 440 760 0 1 {name=b22 lab=AVDD hide_texts=true}
T {half unit feeds
the NC stack} 450 797 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MNL3
l=0.6u
w=1.5u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 900 0 1 {name=b23 lab=AVSS hide_texts=true}
T {cascode replica
diode} 450 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1170 0 0 {name=MNL5
l=0.5u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1170 0 1 {name=b24 lab=AVSS hide_texts=true}
T {booster replica diode,
so NCX matches the
folding nodes} 450 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 340 0 0 {name=MNBP
l=0.5u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 340 0 1 {name=b25 lab=AVSS hide_texts=true}
T {booster, width trades
swing when cold
against sink headroom
when hot} 490 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=MNBN
l=0.5u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 340 0 1 {name=b26 lab=AVSS hide_texts=true}
T {booster, width trades
swing when cold
against sink headroom
when hot} 1090 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 60 0 0 {name=MPBP
l=1u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 60 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 680 60 0 1 {name=b27 lab=AVDD hide_texts=true}
T {half unit loads
the booster} 690 97 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=MPBN
l=1u
w=2u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 60 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1280 60 0 1 {name=b28 lab=AVDD hide_texts=true}
T {half unit loads
the booster} 1290 97 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1170 0 0 {name=MNL4
l=1u
w=0.5u
ng=1
m=\{s*1\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 1 {name=b29 lab=AVSS hide_texts=true}
T {half unit pulls
the PC diode} 1030 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 760 0 0 {name=MPL4
l=2u
w=0.5u
ng=1
m=\{s*1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 760 0 1 {name=b30 lab=AVDD hide_texts=true}
T {long diode drops PC
by the source headroom} 1030 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1030 0 0 {name=MPI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 1030 0 1 {name=b31 lab=AVDD hide_texts=true}
T {minimum inverter} 90 968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1170 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1170 0 1 {name=b32 lab=AVSS hide_texts=true}
T {minimum inverter} 90 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 760 0 0 {name=MPXB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 760 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 200 760 0 1 {name=b33 lab=AVDD hide_texts=true}
T {clamp, only needs
to beat leakage} 210 798 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 760 0 0 {name=MPXC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 760 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 1180 760 0 1 {name=b34 lab=AVDD hide_texts=true}
T {clamp, only needs
to beat leakage} 1190 798 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1030 0 0 {name=MNXB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1030 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 870 1030 0 1 {name=b35 lab=AVSS hide_texts=true}
C {lab_pin.sym} 870 1080 0 0 {name=l18 lab=AVSS}
T {clamp, only needs
to beat leakage} 880 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MNXC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 900 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 280 900 0 1 {name=b36 lab=AVSS hide_texts=true}
C {lab_pin.sym} 280 950 0 0 {name=l20 lab=AVSS}
T {clamp, only needs
to beat leakage} 290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 1170 0 0 {name=MNXV
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1570 1170 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 1610 1170 0 1 {name=b37 lab=AVSS hide_texts=true}
T {clamp, only needs
to beat leakage} 1620 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 510 0 0 {name=MNXF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 850 510 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 890 510 0 1 {name=b38 lab=AVSS hide_texts=true}
T {clamp, minimum to
spare the folding node} 900 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 510 0 0 {name=MNXG
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 510 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 1490 510 0 1 {name=b39 lab=AVSS hide_texts=true}
T {clamp, minimum to
spare the folding node} 1500 552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1170 0 0 {name=MNXD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 1170 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 280 1170 0 1 {name=b40 lab=AVSS hide_texts=true}
T {clamp, only needs
to beat leakage} 290 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 340 0 0 {name=MNXP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 870 340 0 1 {name=b41 lab=AVSS hide_texts=true}
T {clamp, only needs
to beat leakage} 880 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 340 0 0 {name=MNXN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1430 340 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 1470 340 0 1 {name=b42 lab=AVSS hide_texts=true}
T {clamp, only needs
to beat leakage} 1480 378 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 390 0 0 {name=l27 lab=AVSS}
C {lab_pin.sym} 870 390 0 0 {name=l28 lab=AVSS}
C {lab_pin.sym} 1280 390 0 0 {name=l29 lab=AVSS}
C {lab_pin.sym} 1470 390 0 0 {name=l30 lab=AVSS}
C {lab_pin.sym} 80 980 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 160 1100 0 1 {name=l32 lab=ENB}
C {lab_pin.sym} -60 700 0 0 {name=l33 lab=AVDD}
C {lab_pin.sym} -60 1280 0 0 {name=l34 lab=AVSS}
C {lab_wire.sym} 200 150 0 0 {name=w1 lab=TAIL}
C {lab_wire.sym} 260 340 0 1 {name=w2 lab=FP}
C {lab_wire.sym} 460 340 0 0 {name=w3 lab=FP}
C {lab_wire.sym} 40 420 0 1 {name=w4 lab=FN}
C {lab_wire.sym} 1060 420 0 0 {name=w5 lab=FN}
C {lab_wire.sym} 800 290 0 0 {name=w6 lab=NGP}
C {lab_wire.sym} 1400 290 0 0 {name=w7 lab=NGN}
C {lab_wire.sym} 480 90 0 0 {name=w8 lab=SP hide_texts=true}
C {lab_wire.sym} 1080 90 0 0 {name=w9 lab=SN hide_texts=true}
C {lab_wire.sym} 570 840 0 0 {name=w10 lab=NC}
C {lab_wire.sym} 420 1090 0 0 {name=w11 lab=NCX}
C {lab_wire.sym} 740 830 0 0 {name=w12 lab=NB}
C {lab_wire.sym} 1300 900 0 0 {name=w13 lab=PC}
C {lab_wire.sym} 640 930 0 0 {name=w14 lab=L1 hide_texts=true}
C {lab_wire.sym} 1380 1060 0 0 {name=w15 lab=L2 hide_texts=true}
C {lab_wire.sym} 1380 790 0 0 {name=w16 lab=L2P hide_texts=true}
N -40 0 120 0 {}
N 120 0 480 0 {}
N 480 0 680 0 {}
N 680 0 1080 0 {}
N 1080 0 1280 0 {}
N 120 30 120 0 {}
N 480 30 480 0 {}
N 680 30 680 0 {}
N 1080 30 1080 0 {}
N 1280 30 1280 0 {}
N 120 90 120 150 {}
N 20 150 120 150 {}
N 120 150 240 150 {}
N 20 150 20 180 {}
N 240 150 240 180 {}
N 20 240 20 420 {}
N 20 420 1080 420 {}
N 240 240 240 340 {}
N 240 340 480 340 {}
N 480 90 480 120 {}
N 480 180 480 210 {}
N 480 210 480 240 {}
N 480 210 540 210 {}
N 480 300 480 340 {}
N 480 340 640 340 {}
N 480 340 480 480 {}
N 480 480 890 480 {}
N 480 540 480 620 {}
N 700 540 700 620 {}
N 890 540 890 620 {}
N 680 90 680 270 {}
N 520 270 680 270 {}
N 680 270 680 290 {}
N 680 290 680 310 {}
N 680 290 870 290 {}
N 870 290 870 310 {}
N 680 370 680 390 {}
N 870 370 870 390 {}
N 1080 90 1080 120 {}
N 1080 180 1080 210 {}
N 1080 210 1080 240 {}
N 1080 210 1140 210 {}
N 1080 300 1080 340 {}
N 1080 340 1240 340 {}
N 1080 340 1080 420 {}
N 1080 420 1080 480 {}
N 1080 480 1490 480 {}
N 1080 540 1080 620 {}
N 1300 540 1300 620 {}
N 1490 540 1490 620 {}
N 1280 90 1280 270 {}
N 1120 270 1280 270 {}
N 1280 270 1280 290 {}
N 1280 290 1280 310 {}
N 1280 290 1470 290 {}
N 1470 290 1470 310 {}
N 1280 370 1280 390 {}
N 1470 370 1470 390 {}
N -40 620 480 620 {}
N 480 620 700 620 {}
N 700 620 890 620 {}
N 890 620 1080 620 {}
N 1080 620 1300 620 {}
N 1300 620 1490 620 {}
N -60 700 20 700 {}
N 20 700 200 700 {}
N 200 700 440 700 {}
N 440 700 640 700 {}
N 640 700 1020 700 {}
N 1020 700 1180 700 {}
N 1180 700 1380 700 {}
N 20 730 20 700 {}
N 200 730 200 700 {}
N 440 730 440 700 {}
N 640 730 640 700 {}
N 1020 730 1020 700 {}
N 1180 730 1180 700 {}
N 1380 730 1380 700 {}
N 20 790 20 830 {}
N 20 830 -20 830 {}
N -20 830 -20 760 {}
N -80 830 -20 830 {}
N 200 790 200 830 {}
N 20 830 200 830 {}
N 80 1000 80 980 {}
N 40 1030 40 1100 {}
N 40 1100 40 1170 {}
N -20 1100 40 1100 {}
N 80 1060 80 1100 {}
N 80 1100 80 1140 {}
N 80 1100 160 1100 {}
N 80 1200 80 1280 {}
N 440 790 440 840 {}
N 440 840 380 840 {}
N 380 840 380 900 {}
N 380 900 400 900 {}
N 440 840 440 870 {}
N 380 840 280 840 {}
N 280 840 280 870 {}
N 440 840 580 840 {}
N 580 840 580 900 {}
N 580 900 600 900 {}
N 280 930 280 950 {}
N 440 930 440 1090 {}
N 440 1090 380 1090 {}
N 380 1090 380 1120 {}
N 380 1120 280 1120 {}
N 280 1120 280 1140 {}
N 380 1120 380 1170 {}
N 380 1170 400 1170 {}
N 440 1090 440 1140 {}
N 440 1200 440 1280 {}
N 280 1200 280 1280 {}
N 640 790 640 830 {}
N 640 830 750 830 {}
N 640 830 640 870 {}
N 640 930 640 1140 {}
N 750 830 750 980 {}
N 750 980 750 1170 {}
N 750 1170 680 1170 {}
N 750 1170 980 1170 {}
N 750 980 870 980 {}
N 870 980 870 1000 {}
N 870 1060 870 1080 {}
N 640 1200 640 1280 {}
N 1020 790 1020 830 {}
N 1020 830 980 830 {}
N 980 830 980 760 {}
N 1020 830 1180 830 {}
N 1180 830 1180 790 {}
N 1020 830 1020 900 {}
N 1020 900 1020 1140 {}
N 1020 900 1340 900 {}
N 1020 1200 1020 1280 {}
N 1380 790 1380 870 {}
N 1380 930 1380 965 {}
N 1380 965 1380 1000 {}
N 1380 965 1490 965 {}
N 1490 965 1540 965 {}
N 1490 965 1490 1070 {}
N 1490 1070 1490 1170 {}
N 1490 1170 1420 1170 {}
N 1490 1070 1610 1070 {}
N 1610 1070 1610 1140 {}
N 1380 1060 1380 1140 {}
N 1380 1200 1380 1280 {}
N 1610 1200 1610 1280 {}
N -60 1280 80 1280 {}
N 80 1280 280 1280 {}
N 280 1280 440 1280 {}
N 440 1280 640 1280 {}
N 640 1280 1020 1280 {}
N 1020 1280 1380 1280 {}
N 1380 1280 1610 1280 {}
