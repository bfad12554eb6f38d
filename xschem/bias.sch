v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -720 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 1 {name=pAVDD lab=AVDD}
C {iopin.sym} -400 -570 0 1 {name=pAVSS lab=AVSS}
C {ipin.sym} -400 -540 0 0 {name=pEN lab=EN}
C {ipin.sym} -400 -510 0 0 {name=pSLOW lab=SLOW}
C {iopin.sym} -400 -480 0 1 {name=pIB1 lab=IB1}
C {iopin.sym} -400 -450 0 1 {name=pIB2 lab=IB2}
C {opin.sym} -400 -420 0 0 {name=pVCMI lab=VCMI}
C {opin.sym} -400 -390 0 0 {name=pVCMC lab=VCMC}
T {core} -260 -680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -620 0 0 {name=Mmirror_a
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -650 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -180 -590 0 1 {name=l2 lab=ngate}
C {lab_pin.sym} -220 -620 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} -180 -620 0 1 {name=l4 lab=AVDD}
T {unit PMOS, long for output resistance} -260 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -620 0 0 {name=Mmirror_b
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -650 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 80 -590 0 1 {name=l6 lab=pgate}
C {lab_pin.sym} 40 -620 0 0 {name=l7 lab=pgate}
C {lab_pin.sym} 80 -620 0 1 {name=l8 lab=AVDD}
T {unit PMOS diode} 0 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -620 0 0 {name=Mdiode
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -650 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 340 -590 0 1 {name=l10 lab=AVSS}
C {lab_pin.sym} 300 -620 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 340 -620 0 1 {name=l12 lab=AVSS}
T {unit NMOS, 5 uA in weak inversion} 260 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -620 0 0 {name=Mwide
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -650 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 600 -590 0 1 {name=l14 lab=degen}
C {lab_pin.sym} 560 -620 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 600 -620 0 1 {name=l16 lab=AVSS}
T {four units: gm of the unit = 1/R} 520 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -620 0 0 {name=Rcore
w=1u
l=31u
model=rppd
body=AVSS
spiceprefix=X
b=1
m=1
}
C {lab_pin.sym} 840 -650 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 840 -590 0 1 {name=l18 lab=AVSS}
T {sets gm of the unit} 780 -575 0 0 0.2 0.2 {}
T {start-up} -260 -420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -360 0 0 {name=Mstart_enable
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -390 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} -180 -330 0 1 {name=l20 lab=start_supply}
C {lab_pin.sym} -220 -360 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} -180 -360 0 1 {name=l22 lab=AVDD}
T {long: limits the pull-up, off in power-down} -260 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -360 0 0 {name=Mstart_pullup_a
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -390 0 1 {name=l23 lab=start_supply}
C {lab_pin.sym} 80 -330 0 1 {name=l24 lab=start_stack}
C {lab_pin.sym} 40 -360 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 80 -360 0 1 {name=l26 lab=AVDD}
T {weak: tens of nA once the core runs} 0 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=Mstart_pullup_b
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -390 0 1 {name=l27 lab=start_stack}
C {lab_pin.sym} 340 -330 0 1 {name=l28 lab=sense}
C {lab_pin.sym} 300 -360 0 0 {name=l29 lab=ngate}
C {lab_pin.sym} 340 -360 0 1 {name=l30 lab=AVDD}
T {second half of the weak pull-up} 260 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -360 0 0 {name=Mstart_sense
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -390 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 600 -330 0 1 {name=l32 lab=AVSS}
C {lab_pin.sym} 560 -360 0 0 {name=l33 lab=ngate}
C {lab_pin.sym} 600 -360 0 1 {name=l34 lab=AVSS}
T {quarter unit, overpowers the pull-up} 520 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -360 0 0 {name=Mstart_clamp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -390 0 1 {name=l35 lab=sense}
C {lab_pin.sym} 860 -330 0 1 {name=l36 lab=AVSS}
C {lab_pin.sym} 820 -360 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} 860 -360 0 1 {name=l38 lab=AVSS}
T {minimum: holds the kick off} 780 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=Mstart_kick
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -390 0 1 {name=l39 lab=pgate}
C {lab_pin.sym} 1120 -330 0 1 {name=l40 lab=AVSS}
C {lab_pin.sym} 1080 -360 0 0 {name=l41 lab=sense}
C {lab_pin.sym} 1120 -360 0 1 {name=l42 lab=AVSS}
T {pulls the PMOS gates down at zero current} 1040 -315 0 0 0.2 0.2 {}
T {power-down clamps and logic} -260 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=Mclamp_pgate
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -130 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} -180 -70 0 1 {name=l44 lab=pgate}
C {lab_pin.sym} -220 -100 0 0 {name=l45 lab=en_buf}
C {lab_pin.sym} -180 -100 0 1 {name=l46 lab=AVDD}
T {minimum: only holds the gate line} -260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=Mclamp_ngate
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -130 0 1 {name=l47 lab=ngate}
C {lab_pin.sym} 80 -70 0 1 {name=l48 lab=AVSS}
C {lab_pin.sym} 40 -100 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 80 -100 0 1 {name=l50 lab=AVSS}
T {minimum: only holds the gate line} 0 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=Men_inv_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -130 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 340 -70 0 1 {name=l52 lab=en_b}
C {lab_pin.sym} 300 -100 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 340 -100 0 1 {name=l54 lab=AVDD}
T {minimum logic, PMOS doubled} 260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=Men_inv_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -130 0 1 {name=l55 lab=en_b}
C {lab_pin.sym} 600 -70 0 1 {name=l56 lab=AVSS}
C {lab_pin.sym} 560 -100 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 600 -100 0 1 {name=l58 lab=AVSS}
T {minimum logic} 520 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 0 {name=Men_buf_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -130 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 860 -70 0 1 {name=l60 lab=en_buf}
C {lab_pin.sym} 820 -100 0 0 {name=l61 lab=en_b}
C {lab_pin.sym} 860 -100 0 1 {name=l62 lab=AVDD}
T {minimum logic, PMOS doubled} 780 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Men_buf_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -130 0 1 {name=l63 lab=en_buf}
C {lab_pin.sym} 1120 -70 0 1 {name=l64 lab=AVSS}
C {lab_pin.sym} 1080 -100 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} 1120 -100 0 1 {name=l66 lab=AVSS}
T {minimum logic} 1040 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -100 0 0 {name=Mfast_p_slow
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -130 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 1380 -70 0 1 {name=l68 lab=fast_stack}
C {lab_pin.sym} 1340 -100 0 0 {name=l69 lab=SLOW}
C {lab_pin.sym} 1380 -100 0 1 {name=l70 lab=AVDD}
T {NOR: fast = EN and not SLOW} 1300 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -100 0 0 {name=Mfast_p_en
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -130 0 1 {name=l71 lab=fast_stack}
C {lab_pin.sym} 1640 -70 0 1 {name=l72 lab=fast}
C {lab_pin.sym} 1600 -100 0 0 {name=l73 lab=en_b}
C {lab_pin.sym} 1640 -100 0 1 {name=l74 lab=AVDD}
T {minimum logic} 1560 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -100 0 0 {name=Mfast_n_slow
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 -130 0 1 {name=l75 lab=fast}
C {lab_pin.sym} 1900 -70 0 1 {name=l76 lab=AVSS}
C {lab_pin.sym} 1860 -100 0 0 {name=l77 lab=SLOW}
C {lab_pin.sym} 1900 -100 0 1 {name=l78 lab=AVSS}
T {minimum logic} 1820 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -100 0 0 {name=Mfast_n_en
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -130 0 1 {name=l79 lab=fast}
C {lab_pin.sym} 2160 -70 0 1 {name=l80 lab=AVSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l81 lab=en_b}
C {lab_pin.sym} 2160 -100 0 1 {name=l82 lab=AVSS}
T {minimum logic} 2080 -55 0 0 0.2 0.2 {}
T {IB1 legs, 1.9 uA each, for about 30 uA of slew per side at the slow corner} -260 100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=Mib1_leg
l=2u
w=1.65u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 130 0 1 {name=l83 lab=ib1_leg}
C {lab_pin.sym} -180 190 0 1 {name=l84 lab=AVSS}
C {lab_pin.sym} -220 160 0 0 {name=l85 lab=ngate}
C {lab_pin.sym} -180 160 0 1 {name=l86 lab=AVSS}
T {three eighths of a unit} -260 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 160 0 0 {name=Mib1_switch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 130 0 1 {name=l87 lab=IB1}
C {lab_pin.sym} 80 190 0 1 {name=l88 lab=ib1_leg}
C {lab_pin.sym} 40 160 0 0 {name=l89 lab=en_buf}
C {lab_pin.sym} 80 160 0 1 {name=l90 lab=AVSS}
T {drain switch, gate line never moves} 0 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=Mib1_legs
l=2u
w=1.65u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 130 0 1 {name=l91 lab=ib1_legs}
C {lab_pin.sym} 340 190 0 1 {name=l92 lab=AVSS}
C {lab_pin.sym} 300 160 0 0 {name=l93 lab=ngate}
C {lab_pin.sym} 340 160 0 1 {name=l94 lab=AVSS}
T {seven legs for fast mode} 260 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 0 {name=Mib1_switches
l=0.13u
w=1u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 130 0 1 {name=l95 lab=IB1}
C {lab_pin.sym} 600 190 0 1 {name=l96 lab=ib1_legs}
C {lab_pin.sym} 560 160 0 0 {name=l97 lab=fast}
C {lab_pin.sym} 600 160 0 1 {name=l98 lab=AVSS}
T {one drain switch per leg} 520 205 0 0 0.2 0.2 {}
T {IB2 legs, 0.3125 uA each} -260 360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=Mib2_leg_a
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 390 0 1 {name=l99 lab=ib2_leg_a}
C {lab_pin.sym} -180 450 0 1 {name=l100 lab=AVSS}
C {lab_pin.sym} -220 420 0 0 {name=l101 lab=ngate}
C {lab_pin.sym} -180 420 0 1 {name=l102 lab=AVSS}
T {four in series: a sixteenth unit} -260 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 420 0 0 {name=Mib2_leg_b
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 390 0 1 {name=l103 lab=ib2_leg_b}
C {lab_pin.sym} 80 450 0 1 {name=l104 lab=ib2_leg_a}
C {lab_pin.sym} 40 420 0 0 {name=l105 lab=ngate}
C {lab_pin.sym} 80 420 0 1 {name=l106 lab=AVSS}
T {series stack, as leg a} 0 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 420 0 0 {name=Mib2_leg_c
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 390 0 1 {name=l107 lab=ib2_leg_c}
C {lab_pin.sym} 340 450 0 1 {name=l108 lab=ib2_leg_b}
C {lab_pin.sym} 300 420 0 0 {name=l109 lab=ngate}
C {lab_pin.sym} 340 420 0 1 {name=l110 lab=AVSS}
T {series stack, as leg a} 260 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 420 0 0 {name=Mib2_leg_d
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 390 0 1 {name=l111 lab=ib2_leg}
C {lab_pin.sym} 600 450 0 1 {name=l112 lab=ib2_leg_c}
C {lab_pin.sym} 560 420 0 0 {name=l113 lab=ngate}
C {lab_pin.sym} 600 420 0 1 {name=l114 lab=AVSS}
T {series stack, as leg a} 520 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=Mib2_switch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 390 0 1 {name=l115 lab=IB2}
C {lab_pin.sym} 860 450 0 1 {name=l116 lab=ib2_leg}
C {lab_pin.sym} 820 420 0 0 {name=l117 lab=en_buf}
C {lab_pin.sym} 860 420 0 1 {name=l118 lab=AVSS}
T {drain switch, small drop at 0.3 uA} 780 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=Mib2_legs_a
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 390 0 1 {name=l119 lab=ib2_legs_a}
C {lab_pin.sym} 1120 450 0 1 {name=l120 lab=AVSS}
C {lab_pin.sym} 1080 420 0 0 {name=l121 lab=ngate}
C {lab_pin.sym} 1120 420 0 1 {name=l122 lab=AVSS}
T {seven legs for fast mode} 1040 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 420 0 0 {name=Mib2_legs_b
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 390 0 1 {name=l123 lab=ib2_legs_b}
C {lab_pin.sym} 1380 450 0 1 {name=l124 lab=ib2_legs_a}
C {lab_pin.sym} 1340 420 0 0 {name=l125 lab=ngate}
C {lab_pin.sym} 1380 420 0 1 {name=l126 lab=AVSS}
T {series stack, as leg a} 1300 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 420 0 0 {name=Mib2_legs_c
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 390 0 1 {name=l127 lab=ib2_legs_c}
C {lab_pin.sym} 1640 450 0 1 {name=l128 lab=ib2_legs_b}
C {lab_pin.sym} 1600 420 0 0 {name=l129 lab=ngate}
C {lab_pin.sym} 1640 420 0 1 {name=l130 lab=AVSS}
T {series stack, as leg a} 1560 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 420 0 0 {name=Mib2_legs_d
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 390 0 1 {name=l131 lab=ib2_legs}
C {lab_pin.sym} 1900 450 0 1 {name=l132 lab=ib2_legs_c}
C {lab_pin.sym} 1860 420 0 0 {name=l133 lab=ngate}
C {lab_pin.sym} 1900 420 0 1 {name=l134 lab=AVSS}
T {series stack, as leg a} 1820 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 420 0 0 {name=Mib2_switches
l=0.13u
w=1u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 390 0 1 {name=l135 lab=IB2}
C {lab_pin.sym} 2160 450 0 1 {name=l136 lab=ib2_legs}
C {lab_pin.sym} 2120 420 0 0 {name=l137 lab=fast}
C {lab_pin.sym} 2160 420 0 1 {name=l138 lab=AVSS}
T {one drain switch per leg} 2080 465 0 0 0.2 0.2 {}
T {VCMI reference and buffer} -260 620 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 680 0 0 {name=Mref_vcmi
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 650 0 1 {name=l139 lab=AVDD}
C {lab_pin.sym} -180 710 0 1 {name=l140 lab=ref_vcmi}
C {lab_pin.sym} -220 680 0 0 {name=l141 lab=pgate}
C {lab_pin.sym} -180 680 0 1 {name=l142 lab=AVDD}
T {half unit} -260 725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 680 0 0 {name=Rref_vcmi
w=1u
l=36.3u
model=rppd
body=AVSS
spiceprefix=X
b=9
m=1
}
C {lab_pin.sym} 60 650 0 1 {name=l143 lab=ref_vcmi}
C {lab_pin.sym} 60 710 0 1 {name=l144 lab=AVSS}
T {0.25 V at 2.5 uA} 0 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 680 0 0 {name=Mtail_vcmi
l=2u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 650 0 1 {name=l145 lab=AVDD}
C {lab_pin.sym} 340 710 0 1 {name=l146 lab=tail_vcmi}
C {lab_pin.sym} 300 680 0 0 {name=l147 lab=pgate}
C {lab_pin.sym} 340 680 0 1 {name=l148 lab=AVDD}
T {two units: sinks the switched load} 260 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 680 0 0 {name=Min_vcmi_ref
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 650 0 1 {name=l149 lab=tail_vcmi}
C {lab_pin.sym} 600 710 0 1 {name=l150 lab=load_vcmi}
C {lab_pin.sym} 560 680 0 0 {name=l151 lab=ref_vcmi}
C {lab_pin.sym} 600 680 0 1 {name=l152 lab=AVDD}
T {PMOS pair: input near 0.25 V} 520 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 680 0 0 {name=Min_vcmi_out
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 650 0 1 {name=l153 lab=tail_vcmi}
C {lab_pin.sym} 860 710 0 1 {name=l154 lab=VCMI}
C {lab_pin.sym} 820 680 0 0 {name=l155 lab=VCMI}
C {lab_pin.sym} 860 680 0 1 {name=l156 lab=AVDD}
T {matches the reference side} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 680 0 0 {name=Mload_vcmi_diode
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 650 0 1 {name=l157 lab=load_vcmi}
C {lab_pin.sym} 1120 710 0 1 {name=l158 lab=AVSS}
C {lab_pin.sym} 1080 680 0 0 {name=l159 lab=load_vcmi}
C {lab_pin.sym} 1120 680 0 1 {name=l160 lab=AVSS}
T {long mirror for low offset} 1040 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 680 0 0 {name=Mload_vcmi_out
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 650 0 1 {name=l161 lab=VCMI}
C {lab_pin.sym} 1380 710 0 1 {name=l162 lab=AVSS}
C {lab_pin.sym} 1340 680 0 0 {name=l163 lab=load_vcmi}
C {lab_pin.sym} 1380 680 0 1 {name=l164 lab=AVSS}
T {long mirror for low offset} 1300 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 680 0 0 {name=Mclamp_load_vcmi
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 650 0 1 {name=l165 lab=load_vcmi}
C {lab_pin.sym} 1640 710 0 1 {name=l166 lab=AVSS}
C {lab_pin.sym} 1600 680 0 0 {name=l167 lab=en_b}
C {lab_pin.sym} 1640 680 0 1 {name=l168 lab=AVSS}
T {minimum clamp} 1560 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 680 0 0 {name=Mclamp_vcmi
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 650 0 1 {name=l169 lab=VCMI}
C {lab_pin.sym} 1900 710 0 1 {name=l170 lab=AVSS}
C {lab_pin.sym} 1860 680 0 0 {name=l171 lab=en_b}
C {lab_pin.sym} 1900 680 0 1 {name=l172 lab=AVSS}
T {pulls VCMI to AVSS in power-down} 1820 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 680 0 0 {name=Cvcmi
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2140 650 0 1 {name=l173 lab=VCMI}
C {lab_pin.sym} 2140 710 0 1 {name=l174 lab=AVSS}
T {3.8 pF against the switched load} 2080 725 0 0 0.2 0.2 {}
T {VCMC reference and buffer} -260 880 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -200 940 0 0 {name=Rref_vcmc
w=1u
l=41.5u
model=rppd
body=AVSS
spiceprefix=X
b=9
m=1
}
C {lab_pin.sym} -200 910 0 1 {name=l175 lab=AVDD}
C {lab_pin.sym} -200 970 0 1 {name=l176 lab=ref_vcmc}
T {0.3 V below AVDD at 2.5 uA} -260 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 940 0 0 {name=Mref_vcmc
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 910 0 1 {name=l177 lab=ref_vcmc}
C {lab_pin.sym} 80 970 0 1 {name=l178 lab=AVSS}
C {lab_pin.sym} 40 940 0 0 {name=l179 lab=ngate}
C {lab_pin.sym} 80 940 0 1 {name=l180 lab=AVSS}
T {half unit} 0 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 940 0 0 {name=Mtail_vcmc
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 910 0 1 {name=l181 lab=tail_vcmc}
C {lab_pin.sym} 340 970 0 1 {name=l182 lab=AVSS}
C {lab_pin.sym} 300 940 0 0 {name=l183 lab=ngate}
C {lab_pin.sym} 340 940 0 1 {name=l184 lab=AVSS}
T {unit tail} 260 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 940 0 0 {name=Min_vcmc_ref
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 910 0 1 {name=l185 lab=load_vcmc}
C {lab_pin.sym} 600 970 0 1 {name=l186 lab=tail_vcmc}
C {lab_pin.sym} 560 940 0 0 {name=l187 lab=ref_vcmc}
C {lab_pin.sym} 600 940 0 1 {name=l188 lab=AVSS}
T {NMOS pair: input near 0.9 V} 520 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 940 0 0 {name=Min_vcmc_out
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 910 0 1 {name=l189 lab=VCMC}
C {lab_pin.sym} 860 970 0 1 {name=l190 lab=tail_vcmc}
C {lab_pin.sym} 820 940 0 0 {name=l191 lab=VCMC}
C {lab_pin.sym} 860 940 0 1 {name=l192 lab=AVSS}
T {matches the reference side} 780 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 940 0 0 {name=Mload_vcmc_diode
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 910 0 1 {name=l193 lab=AVDD}
C {lab_pin.sym} 1120 970 0 1 {name=l194 lab=load_vcmc}
C {lab_pin.sym} 1080 940 0 0 {name=l195 lab=load_vcmc}
C {lab_pin.sym} 1120 940 0 1 {name=l196 lab=AVDD}
T {wide: saturated 0.2 V below AVDD} 1040 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 940 0 0 {name=Mload_vcmc_out
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 910 0 1 {name=l197 lab=AVDD}
C {lab_pin.sym} 1380 970 0 1 {name=l198 lab=VCMC}
C {lab_pin.sym} 1340 940 0 0 {name=l199 lab=load_vcmc}
C {lab_pin.sym} 1380 940 0 1 {name=l200 lab=AVDD}
T {wide: saturated 0.2 V below AVDD} 1300 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 940 0 0 {name=Mclamp_load_vcmc
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 910 0 1 {name=l201 lab=AVDD}
C {lab_pin.sym} 1640 970 0 1 {name=l202 lab=load_vcmc}
C {lab_pin.sym} 1600 940 0 0 {name=l203 lab=en_buf}
C {lab_pin.sym} 1640 940 0 1 {name=l204 lab=AVDD}
T {minimum clamp} 1560 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 940 0 0 {name=Mclamp_vcmc
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 910 0 1 {name=l205 lab=VCMC}
C {lab_pin.sym} 1900 970 0 1 {name=l206 lab=AVSS}
C {lab_pin.sym} 1860 940 0 0 {name=l207 lab=en_b}
C {lab_pin.sym} 1900 940 0 1 {name=l208 lab=AVSS}
T {pulls VCMC to AVSS in power-down} 1820 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 940 0 0 {name=Cvcmc
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2140 910 0 1 {name=l209 lab=VCMC}
C {lab_pin.sym} 2140 970 0 1 {name=l210 lab=AVSS}
T {3 pF: smaller load 0.6 pF, faster wake} 2080 985 0 0 0.2 0.2 {}
T {estimated wire loads} -260 1140 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} -200 1200 0 0 {name=Cwire_pgate
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -200 1170 0 1 {name=l211 lab=pgate}
C {lab_pin.sym} -200 1230 0 1 {name=l212 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 60 1200 0 0 {name=Cwire_ngate
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 60 1170 0 1 {name=l213 lab=ngate}
C {lab_pin.sym} 60 1230 0 1 {name=l214 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 320 1200 0 0 {name=Cwire_degen
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 1 {name=l215 lab=degen}
C {lab_pin.sym} 320 1230 0 1 {name=l216 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 580 1200 0 0 {name=Cwire_sense
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 580 1170 0 1 {name=l217 lab=sense}
C {lab_pin.sym} 580 1230 0 1 {name=l218 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 840 1200 0 0 {name=Cwire_start_supply
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 1170 0 1 {name=l219 lab=start_supply}
C {lab_pin.sym} 840 1230 0 1 {name=l220 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=Cwire_start_stack
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1100 1170 0 1 {name=l221 lab=start_stack}
C {lab_pin.sym} 1100 1230 0 1 {name=l222 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1360 1200 0 0 {name=Cwire_en_b
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1360 1170 0 1 {name=l223 lab=en_b}
C {lab_pin.sym} 1360 1230 0 1 {name=l224 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1620 1200 0 0 {name=Cwire_en_buf
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 1 {name=l225 lab=en_buf}
C {lab_pin.sym} 1620 1230 0 1 {name=l226 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1880 1200 0 0 {name=Cwire_fast
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1880 1170 0 1 {name=l227 lab=fast}
C {lab_pin.sym} 1880 1230 0 1 {name=l228 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2140 1200 0 0 {name=Cwire_fast_stack
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2140 1170 0 1 {name=l229 lab=fast_stack}
C {lab_pin.sym} 2140 1230 0 1 {name=l230 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=Cwire_ib1_leg
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2400 1170 0 1 {name=l231 lab=ib1_leg}
C {lab_pin.sym} 2400 1230 0 1 {name=l232 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2660 1200 0 0 {name=Cwire_ib1_legs
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2660 1170 0 1 {name=l233 lab=ib1_legs}
C {lab_pin.sym} 2660 1230 0 1 {name=l234 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} -200 1460 0 0 {name=Cwire_ib2_leg
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -200 1430 0 1 {name=l235 lab=ib2_leg}
C {lab_pin.sym} -200 1490 0 1 {name=l236 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 60 1460 0 0 {name=Cwire_ib2_legs
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 60 1430 0 1 {name=l237 lab=ib2_legs}
C {lab_pin.sym} 60 1490 0 1 {name=l238 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 320 1460 0 0 {name=Cwire_ib2_leg_a
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 320 1430 0 1 {name=l239 lab=ib2_leg_a}
C {lab_pin.sym} 320 1490 0 1 {name=l240 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 580 1460 0 0 {name=Cwire_ib2_leg_b
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 580 1430 0 1 {name=l241 lab=ib2_leg_b}
C {lab_pin.sym} 580 1490 0 1 {name=l242 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 840 1460 0 0 {name=Cwire_ib2_leg_c
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 1430 0 1 {name=l243 lab=ib2_leg_c}
C {lab_pin.sym} 840 1490 0 1 {name=l244 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1460 0 0 {name=Cwire_ib2_legs_a
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1100 1430 0 1 {name=l245 lab=ib2_legs_a}
C {lab_pin.sym} 1100 1490 0 1 {name=l246 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1360 1460 0 0 {name=Cwire_ib2_legs_b
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1360 1430 0 1 {name=l247 lab=ib2_legs_b}
C {lab_pin.sym} 1360 1490 0 1 {name=l248 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1620 1460 0 0 {name=Cwire_ib2_legs_c
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1620 1430 0 1 {name=l249 lab=ib2_legs_c}
C {lab_pin.sym} 1620 1490 0 1 {name=l250 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1880 1460 0 0 {name=Cwire_ib1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1880 1430 0 1 {name=l251 lab=IB1}
C {lab_pin.sym} 1880 1490 0 1 {name=l252 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2140 1460 0 0 {name=Cwire_ib2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2140 1430 0 1 {name=l253 lab=IB2}
C {lab_pin.sym} 2140 1490 0 1 {name=l254 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1460 0 0 {name=Cwire_ref_vcmi
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2400 1430 0 1 {name=l255 lab=ref_vcmi}
C {lab_pin.sym} 2400 1490 0 1 {name=l256 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2660 1460 0 0 {name=Cwire_tail_vcmi
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2660 1430 0 1 {name=l257 lab=tail_vcmi}
C {lab_pin.sym} 2660 1490 0 1 {name=l258 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} -200 1720 0 0 {name=Cwire_load_vcmi
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -200 1690 0 1 {name=l259 lab=load_vcmi}
C {lab_pin.sym} -200 1750 0 1 {name=l260 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 60 1720 0 0 {name=Cwire_ref_vcmc
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 60 1690 0 1 {name=l261 lab=ref_vcmc}
C {lab_pin.sym} 60 1750 0 1 {name=l262 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 320 1720 0 0 {name=Cwire_tail_vcmc
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 320 1690 0 1 {name=l263 lab=tail_vcmc}
C {lab_pin.sym} 320 1750 0 1 {name=l264 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 580 1720 0 0 {name=Cwire_load_vcmc
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 580 1690 0 1 {name=l265 lab=load_vcmc}
C {lab_pin.sym} 580 1750 0 1 {name=l266 lab=AVSS}
