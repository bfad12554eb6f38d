v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb} -180 -200 0 0 0.5 0.5 {}
T {Switch widths scale with s, so the refresh time constant is the same for both sizes} -180 -140 0 0 0.25 0.25 {}
T {In PA each Cs takes the difference of VCM and VBCM, and in PB it joins the hold cap between its output and CMC} -180 -115 0 0 0.25 0.25 {}
C {iopin.sym} 60 -80 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 60 80 0 1 {name=p2 lab=AVSS}
C {ipin.sym} 600 0 0 1 {name=p3 lab=OUTP}
C {ipin.sym} 600 780 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -180 390 0 0 {name=p5 lab=VCM}
C {ipin.sym} -40 390 0 0 {name=p6 lab=VBCM}
C {iopin.sym} 600 390 0 0 {name=p7 lab=CMC}
C {ipin.sym} 80 -60 0 1 {name=p8 lab=PA}
C {ipin.sym} 80 60 0 1 {name=p9 lab=PAB}
C {ipin.sym} 360 -60 0 0 {name=p10 lab=PB}
C {ipin.sym} 360 60 0 0 {name=p11 lab=PBB}
C {iopin.sym} 220 -60 0 0 {name=p12 lab=TP}
C {iopin.sym} 220 320 0 0 {name=p13 lab=BP}
C {iopin.sym} 220 840 0 0 {name=p14 lab=TN}
C {iopin.sym} 220 460 0 0 {name=p15 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 540 130 0 1 {name=CCP
model=cap_cmim
w=4.03u
l=4.03u
m=\{s*2\}
spiceprefix=X
}
T {hold cap, two
units per s} 555 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 130 0 0 {name=CSP
model=cap_cmim
w=4.03u
l=4.03u
m=\{s\}
spiceprefix=X
}
T {refresh cap,
half of the
hold cap} 235 160 0 0 0.2 0.2 {}
C {tgate.sym} 80 0 0 1 {name=XAPT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
T {about 3 ns with Cs
at 0.6 V when cold} -130 -60 0 0 0.2 0.2 {}
C {tgate.sym} 80 260 0 1 {name=XAPB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 80 200 0 1 {name=l1 lab=PA}
C {lab_pin.sym} 80 320 0 1 {name=l2 lab=PAB}
C {lab_pin.sym} 60 180 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 60 340 0 0 {name=l4 lab=AVSS}
T {NMOS carries VBCM,
same size for
equal injection} -130 195 0 0 0.2 0.2 {}
C {tgate.sym} 360 0 0 0 {name=XBPT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 380 -80 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 80 0 1 {name=l6 lab=AVSS}
T {same size as the
VCM switch} 410 -55 0 0 0.2 0.2 {}
C {tgate.sym} 360 260 0 0 {name=XBPB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 360 200 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 360 320 0 0 {name=l8 lab=PBB}
C {lab_pin.sym} 380 180 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 380 340 0 1 {name=l10 lab=AVSS}
T {same size as the
VBCM switch} 410 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 650 2 0 {name=CCN
model=cap_cmim
w=4.03u
l=4.03u
m=\{s*2\}
spiceprefix=X
}
T {hold cap, two
units per s} 555 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 650 2 1 {name=CSN
model=cap_cmim
w=4.03u
l=4.03u
m=\{s\}
spiceprefix=X
}
T {refresh cap,
half of the
hold cap} 235 690 0 0 0.2 0.2 {}
C {tgate.sym} 80 780 0 1 {name=XANT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 80 720 0 1 {name=l11 lab=PA}
C {lab_pin.sym} 80 840 0 1 {name=l12 lab=PAB}
C {lab_pin.sym} 60 700 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 60 860 0 0 {name=l14 lab=AVSS}
T {about 3 ns with Cs
at 0.6 V when cold} -130 815 0 0 0.2 0.2 {}
C {tgate.sym} 80 520 0 1 {name=XANB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 80 460 0 1 {name=l15 lab=PA}
C {lab_pin.sym} 80 580 0 1 {name=l16 lab=PAB}
C {lab_pin.sym} 60 440 0 0 {name=l17 lab=AVDD}
C {lab_pin.sym} 60 600 0 0 {name=l18 lab=AVSS}
T {NMOS carries VBCM,
same size for
equal injection} -130 535 0 0 0.2 0.2 {}
C {tgate.sym} 360 780 0 0 {name=XBNT
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 360 720 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 360 840 0 0 {name=l20 lab=PBB}
C {lab_pin.sym} 380 700 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 380 860 0 1 {name=l22 lab=AVSS}
T {same size as the
VCM switch} 410 815 0 0 0.2 0.2 {}
C {tgate.sym} 360 520 0 0 {name=XBNB
wn=\{s*0.5u\}
wp=\{s*0.5u\}
ngn=1
ngp=1
}
C {lab_pin.sym} 360 460 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 360 580 0 0 {name=l24 lab=PBB}
C {lab_pin.sym} 380 440 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 380 600 0 1 {name=l26 lab=AVSS}
T {same size as the
VBCM switch} 410 465 0 0 0.2 0.2 {}
N -180 0 40 0 {}
N -180 0 -180 780 {}
N -180 780 40 780 {}
N -40 260 40 260 {}
N -40 260 -40 520 {}
N -40 520 40 520 {}
N 120 0 220 0 {}
N 220 0 320 0 {}
N 220 0 220 100 {}
N 220 0 220 -60 {}
N 400 0 540 0 {}
N 540 0 540 100 {}
N 540 0 600 0 {}
N 120 260 220 260 {}
N 220 260 320 260 {}
N 220 160 220 260 {}
N 220 260 220 320 {}
N 400 260 540 260 {}
N 540 160 540 260 {}
N 540 260 540 390 {}
N 540 390 540 520 {}
N 540 390 600 390 {}
N 400 520 540 520 {}
N 540 520 540 620 {}
N 120 520 220 520 {}
N 220 520 320 520 {}
N 220 520 220 620 {}
N 220 520 220 460 {}
N 120 780 220 780 {}
N 220 780 320 780 {}
N 220 680 220 780 {}
N 220 780 220 840 {}
N 400 780 540 780 {}
N 540 680 540 780 {}
N 540 780 600 780 {}
N 80 -40 80 -60 {}
N 60 -40 60 -80 {}
N 80 40 80 60 {}
N 60 40 60 80 {}
N 80 220 80 200 {}
N 60 220 60 180 {}
N 80 300 80 320 {}
N 60 300 60 340 {}
N 360 -40 360 -60 {}
N 380 -40 380 -80 {}
N 360 40 360 60 {}
N 380 40 380 80 {}
N 360 220 360 200 {}
N 380 220 380 180 {}
N 360 300 360 320 {}
N 380 300 380 340 {}
N 80 740 80 720 {}
N 60 740 60 700 {}
N 80 820 80 840 {}
N 60 820 60 860 {}
N 80 480 80 460 {}
N 60 480 60 440 {}
N 80 560 80 580 {}
N 60 560 60 600 {}
N 360 740 360 720 {}
N 380 740 380 700 {}
N 360 820 360 840 {}
N 380 820 380 860 {}
N 360 480 360 460 {}
N 380 480 380 440 {}
N 360 560 360 580 {}
N 380 560 380 600 {}
