v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb} -400 -420 0 0 0.5 0.5 {}
T {Switch widths scale with s, so the refresh time constant is the same for both sizes} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -400 -170 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -400 -20 0 1 {name=p7 lab=CMC}
C {ipin.sym} -400 10 0 0 {name=p8 lab=PA}
C {ipin.sym} -400 40 0 0 {name=p9 lab=PAB}
C {ipin.sym} -400 70 0 0 {name=p10 lab=PB}
C {ipin.sym} -400 100 0 0 {name=p11 lab=PBB}
C {iopin.sym} -400 130 0 1 {name=p12 lab=TP}
C {iopin.sym} -400 160 0 1 {name=p13 lab=BP}
C {iopin.sym} -400 190 0 1 {name=p14 lab=TN}
C {iopin.sym} -400 220 0 1 {name=p15 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP
model=cap_cmim
w=4.03u
l=4.03u
m=\{s*2\}
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=CMC}
T {hold cap, two units per s} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CSP
model=cap_cmim
w=4.03u
l=4.03u
m=\{s\}
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=TP}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=BP}
T {refresh cap, half of the hold cap} 280 50 0 0 0.15 0.15 {}
C {tgate.sym} 640 0 0 0 {name=XAPT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 640 -40 0 0 {name=l7 lab=PA}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=PAB}
C {lab_pin.sym} 660 -40 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 660 40 0 1 {name=l10 lab=AVSS}
T {about 3 ns with Cs at 0.6 V when cold} 600 50 0 0 0.15 0.15 {}
C {tgate.sym} 960 0 0 0 {name=XAPB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 920 0 0 0 {name=l11 lab=BP}
C {lab_pin.sym} 1000 0 0 1 {name=l12 lab=VBCM}
C {lab_pin.sym} 960 -40 0 0 {name=l13 lab=PA}
C {lab_pin.sym} 960 40 0 1 {name=l14 lab=PAB}
C {lab_pin.sym} 980 -40 0 1 {name=l15 lab=AVDD}
C {lab_pin.sym} 980 40 0 1 {name=l16 lab=AVSS}
T {NMOS carries VBCM, same size for equal injection} 920 50 0 0 0.15 0.15 {}
C {tgate.sym} 1280 0 0 0 {name=XBPT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 1240 0 0 0 {name=l17 lab=TP}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=OUTP}
C {lab_pin.sym} 1280 -40 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1280 40 0 1 {name=l20 lab=PBB}
C {lab_pin.sym} 1300 -40 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1300 40 0 1 {name=l22 lab=AVSS}
T {same size as the VCM switch} 1240 50 0 0 0.15 0.15 {}
C {tgate.sym} 1600 0 0 0 {name=XBPB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 1560 0 0 0 {name=l23 lab=BP}
C {lab_pin.sym} 1640 0 0 1 {name=l24 lab=CMC}
C {lab_pin.sym} 1600 -40 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 1600 40 0 1 {name=l26 lab=PBB}
C {lab_pin.sym} 1620 -40 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 1620 40 0 1 {name=l28 lab=AVSS}
T {same size as the VBCM switch} 1560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CCN
model=cap_cmim
w=4.03u
l=4.03u
m=\{s*2\}
spiceprefix=X
}
C {lab_pin.sym} 0 210 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 0 270 0 1 {name=l30 lab=CMC}
T {hold cap, two units per s} -40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CSN
model=cap_cmim
w=4.03u
l=4.03u
m=\{s\}
spiceprefix=X
}
C {lab_pin.sym} 320 210 0 1 {name=l31 lab=TN}
C {lab_pin.sym} 320 270 0 1 {name=l32 lab=BN}
T {refresh cap, half of the hold cap} 280 290 0 0 0.15 0.15 {}
C {tgate.sym} 640 240 0 0 {name=XANT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 600 240 0 0 {name=l33 lab=TN}
C {lab_pin.sym} 680 240 0 1 {name=l34 lab=VCM}
C {lab_pin.sym} 640 200 0 0 {name=l35 lab=PA}
C {lab_pin.sym} 640 280 0 1 {name=l36 lab=PAB}
C {lab_pin.sym} 660 200 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 660 280 0 1 {name=l38 lab=AVSS}
T {about 3 ns with Cs at 0.6 V when cold} 600 290 0 0 0.15 0.15 {}
C {tgate.sym} 960 240 0 0 {name=XANB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 920 240 0 0 {name=l39 lab=BN}
C {lab_pin.sym} 1000 240 0 1 {name=l40 lab=VBCM}
C {lab_pin.sym} 960 200 0 0 {name=l41 lab=PA}
C {lab_pin.sym} 960 280 0 1 {name=l42 lab=PAB}
C {lab_pin.sym} 980 200 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 980 280 0 1 {name=l44 lab=AVSS}
T {NMOS carries VBCM, same size for equal injection} 920 290 0 0 0.15 0.15 {}
C {tgate.sym} 1280 240 0 0 {name=XBNT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 1240 240 0 0 {name=l45 lab=TN}
C {lab_pin.sym} 1320 240 0 1 {name=l46 lab=OUTN}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 1280 280 0 1 {name=l48 lab=PBB}
C {lab_pin.sym} 1300 200 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 1300 280 0 1 {name=l50 lab=AVSS}
T {same size as the VCM switch} 1240 290 0 0 0.15 0.15 {}
C {tgate.sym} 1600 240 0 0 {name=XBNB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 1560 240 0 0 {name=l51 lab=BN}
C {lab_pin.sym} 1640 240 0 1 {name=l52 lab=CMC}
C {lab_pin.sym} 1600 200 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 1600 280 0 1 {name=l54 lab=PBB}
C {lab_pin.sym} 1620 200 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 1620 280 0 1 {name=l56 lab=AVSS}
T {same size as the VBCM switch} 1560 290 0 0 0.15 0.15 {}
