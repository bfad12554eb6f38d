v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 20 -200 0 0 0.5 0.5 {}
T {Cwire capacitors are estimated wire loads} 20 -130 0 0 0.25 0.25 {}
C {iopin.sym} 20 0 0 1 {name=pAVDD lab=AVDD}
C {iopin.sym} 20 800 0 1 {name=pAVSS lab=AVSS}
C {ipin.sym} 80 400 0 0 {name=pEN lab=EN}
C {ipin.sym} 840 280 0 0 {name=pSLOW lab=SLOW}
C {iopin.sym} 3300 150 0 0 {name=pIB1 lab=IB1}
C {iopin.sym} 4350 150 0 0 {name=pIB2 lab=IB2}
C {opin.sym} 5560 440 0 0 {name=pVCMI lab=VCMI}
C {opin.sym} 5760 360 0 1 {name=pVCMC lab=VCMC}
N 20 0 240 0 {}
N 240 0 560 0 {}
N 560 0 1000 0 {}
N 1000 0 1600 0 {}
N 1600 0 1980 0 {}
N 1980 0 2200 0 {}
N 2200 0 2400 0 {}
N 2400 0 4560 0 {}
N 4560 0 5040 0 {}
N 5040 0 6100 0 {}
N 6100 0 6360 0 {}
N 6360 0 6540 0 {}
N 6540 0 6700 0 {}
N 20 800 240 800 {}
N 240 800 560 800 {}
N 560 800 1000 800 {}
N 1000 800 1220 800 {}
N 1220 800 1600 800 {}
N 1600 800 1800 800 {}
N 1800 800 1980 800 {}
N 1980 800 2200 800 {}
N 2200 800 2400 800 {}
N 2400 800 2600 800 {}
N 2600 800 2900 800 {}
N 2900 800 3160 800 {}
N 3160 800 3560 800 {}
N 3560 800 4060 800 {}
N 4060 800 4560 800 {}
N 4560 800 4700 800 {}
N 4700 800 4880 800 {}
N 4880 800 5200 800 {}
N 5200 800 5360 800 {}
N 5360 800 5940 800 {}
N 5940 800 6230 800 {}
N 6230 800 6700 800 {}
T {core} 2160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 100 0 0 {name=Mmirror_a
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2400 0 2400 70 {}
N 2400 100 2400 70 {}
N 2400 130 2400 300 {}
N 2400 300 2400 400 {}
N 2400 400 2400 520 {}
N 2400 520 2400 550 {}
C {lab_wire.sym} 2400 300 0 0 {name=l1 lab=ngate}
T {unit PMOS, long for
output resistance} 2440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 100 0 1 {name=Mmirror_b
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2200 0 2200 70 {}
N 2200 100 2200 70 {}
N 2240 100 2300 100 {}
N 2300 100 2360 100 {}
N 2300 100 2300 160 {}
N 2200 130 2200 160 {}
N 2200 160 2300 160 {}
N 2200 160 2200 220 {}
N 2200 220 2200 300 {}
N 2200 300 2200 550 {}
C {lab_wire.sym} 2200 220 0 0 {name=l2 lab=pgate}
T {unit PMOS diode} 2090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 580 0 0 {name=Mdiode
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2400 580 2400 610 {}
N 2400 610 2400 800 {}
N 2240 580 2300 580 {}
N 2300 580 2360 580 {}
N 2400 520 2300 520 {}
N 2300 520 2300 580 {}
T {unit NMOS, 5 uA
in weak inversion} 2420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 580 0 1 {name=Mwide
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 580 2100 580 {}
N 2200 610 2200 680 {}
N 2200 680 2200 740 {}
C {lab_pin.sym} 2100 580 0 0 {name=l3 lab=AVSS}
T {four units:
gm of the unit = 1/R} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 770 0 0 {name=Rcore
w=1u
l=31u
model=rppd
body=AVSS
spiceprefix=X
b=1
m=1
}
T {sets gm of the unit} 2230 690 0 0 0.2 0.2 {}
T {start-up} 1480 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=Mstart_enable
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1600 0 1600 70 {}
N 1600 100 1600 70 {}
N 1600 130 1600 170 {}
N 1600 170 1600 210 {}
N 1600 170 1760 170 {}
C {lab_pin.sym} 1560 100 0 0 {name=l4 lab=en_b}
C {lab_wire.sym} 1760 170 0 0 {name=l5 lab=start_supply}
T {long: limits the pull-up,
off in power-down} 1700 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 240 0 0 {name=Mstart_pullup_a
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1600 240 1680 240 {}
N 1600 270 1600 310 {}
N 1600 310 1600 350 {}
N 1600 310 1760 310 {}
N 1560 240 1470 240 {}
N 1470 240 1470 380 {}
C {lab_pin.sym} 1680 240 0 1 {name=l6 lab=AVDD}
C {lab_pin.sym} 1470 240 0 0 {name=l7 lab=ngate}
T {weak: tens of nA
once the core runs} 1350 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 380 0 0 {name=Mstart_pullup_b
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1600 380 1680 380 {}
N 1600 410 1600 600 {}
N 1600 600 1600 670 {}
N 1470 380 1560 380 {}
N 1470 380 1470 700 {}
C {lab_pin.sym} 1680 380 0 1 {name=l8 lab=AVDD}
T {second half of the
weak pull-up} 1350 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 700 0 0 {name=Mstart_sense
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1470 700 1560 700 {}
N 1600 700 1600 730 {}
N 1600 730 1600 800 {}
T {quarter unit, overpowers
the pull-up} 1340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 700 0 0 {name=Mstart_clamp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1600 600 1700 600 {}
N 1700 600 1800 600 {}
N 1800 600 1800 670 {}
N 1800 700 1800 730 {}
N 1800 730 1800 800 {}
C {lab_pin.sym} 1760 700 0 0 {name=l9 lab=en_b}
T {minimum: holds the kick off} 1810 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 600 0 0 {name=Mstart_kick
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1800 600 1940 600 {}
N 1980 570 1980 300 {}
N 1980 600 1980 630 {}
N 1980 630 1980 800 {}
T {pulls the PMOS gates
down at zero current} 1995 650 0 0 0.2 0.2 {}
T {power-down clamps and logic} 80 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 220 0 0 {name=Mclamp_pgate
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 0 1980 190 {}
N 1980 220 1980 190 {}
N 1980 250 1980 300 {}
N 1980 300 2080 300 {}
N 2080 300 2200 300 {}
C {lab_pin.sym} 1940 220 0 0 {name=l10 lab=en_buf}
T {minimum: only holds
the gate line} 1995 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 580 0 1 {name=Mclamp_ngate
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2400 400 2500 400 {}
N 2500 400 2600 400 {}
N 2600 400 2600 550 {}
N 2600 580 2600 610 {}
N 2600 610 2600 800 {}
C {lab_pin.sym} 2640 580 0 1 {name=l11 lab=en_b}
T {minimum: only holds
the gate line} 2620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 340 0 0 {name=Men_inv_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 240 0 240 310 {}
N 240 340 240 310 {}
N 200 340 160 340 {}
N 160 340 160 400 {}
N 80 400 160 400 {}
N 240 370 240 400 {}
N 240 400 300 400 {}
N 300 400 380 400 {}
N 380 400 480 400 {}
C {lab_wire.sym} 300 400 0 0 {name=l12 lab=en_b}
T {minimum logic, PMOS doubled} 250 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 460 0 0 {name=Men_inv_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 400 160 460 {}
N 160 460 200 460 {}
N 240 400 240 430 {}
N 240 460 240 490 {}
N 240 490 240 800 {}
T {minimum logic} 250 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 340 0 0 {name=Men_buf_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 560 0 560 310 {}
N 560 340 560 310 {}
N 520 340 480 340 {}
N 480 340 480 400 {}
N 560 370 560 400 {}
N 560 400 660 400 {}
N 660 400 720 400 {}
C {lab_pin.sym} 720 400 0 1 {name=l13 lab=en_buf}
T {minimum logic, PMOS doubled} 570 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 460 0 0 {name=Men_buf_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 400 480 460 {}
N 480 460 520 460 {}
N 560 400 560 430 {}
N 560 460 560 490 {}
N 560 490 560 800 {}
T {minimum logic} 570 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 220 0 0 {name=Mfast_p_slow
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 0 1000 190 {}
N 1000 220 1000 190 {}
N 1000 250 1000 280 {}
N 1000 280 1000 310 {}
N 1000 280 1120 280 {}
N 960 220 900 220 {}
N 900 220 900 280 {}
N 840 280 900 280 {}
N 900 280 900 460 {}
C {lab_wire.sym} 1120 280 0 0 {name=l14 lab=fast_stack}
T {NOR: fast = EN and not SLOW} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 340 0 0 {name=Mfast_p_en
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 340 1080 340 {}
N 1000 370 1000 400 {}
N 1000 400 1220 400 {}
N 1220 400 1300 400 {}
N 1300 400 1340 400 {}
C {lab_pin.sym} 960 340 0 0 {name=l15 lab=en_b}
C {lab_pin.sym} 1080 340 0 1 {name=l16 lab=AVDD}
C {lab_pin.sym} 1340 400 0 1 {name=l17 lab=fast}
T {minimum logic} 1090 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 460 0 0 {name=Mfast_n_slow
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 900 460 960 460 {}
N 1000 400 1000 430 {}
N 1000 460 1000 490 {}
N 1000 490 1000 800 {}
T {minimum logic} 1010 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 460 0 1 {name=Mfast_n_en
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 400 1220 430 {}
N 1220 460 1220 490 {}
N 1220 490 1220 800 {}
C {lab_pin.sym} 1260 460 0 1 {name=l18 lab=en_b}
T {minimum logic} 1230 520 0 0 0.2 0.2 {}
T {IB1 legs, 1.9 uA each, for about 30 uA
of slew per side at the slow corner} 2760 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 700 0 0 {name=Mib1_leg
l=2u
w=1.65u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 460 2900 670 {}
N 2900 700 2900 730 {}
N 2900 730 2900 800 {}
C {lab_pin.sym} 2860 700 0 0 {name=l19 lab=ngate}
T {three eighths
of a unit} 2740 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 220 0 0 {name=Mib1_switch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 190 2900 150 {}
N 2900 150 3030 150 {}
N 2900 220 2980 220 {}
N 2900 250 2900 460 {}
C {lab_pin.sym} 2860 220 0 0 {name=l20 lab=en_buf}
C {lab_pin.sym} 2980 220 0 1 {name=l21 lab=AVSS}
T {drain switch, gate
line never moves} 2740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 700 0 0 {name=Mib1_legs
l=2u
w=1.65u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 3160 460 3160 670 {}
N 3160 700 3160 730 {}
N 3160 730 3160 800 {}
C {lab_pin.sym} 3120 700 0 0 {name=l22 lab=ngate}
T {seven legs
for fast mode} 3010 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 220 0 0 {name=Mib1_switches
l=0.13u
w=1u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 3030 150 3160 150 {}
N 3160 150 3160 190 {}
N 3160 150 3300 150 {}
N 3160 220 3240 220 {}
N 3160 250 3160 460 {}
C {lab_pin.sym} 3120 220 0 0 {name=l23 lab=fast}
C {lab_pin.sym} 3240 220 0 1 {name=l24 lab=AVSS}
T {one drain switch
per leg} 3010 270 0 0 0.2 0.2 {}
T {IB2 legs, 0.3125 uA each} 3420 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 700 0 0 {name=Mib2_leg_a
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3560 610 3560 640 {}
N 3560 640 3560 670 {}
N 3560 700 3720 700 {}
N 3560 730 3560 800 {}
N 3460 580 3460 700 {}
N 3460 700 3520 700 {}
T {four in series:
a sixteenth unit} 3360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 580 0 0 {name=Mib2_leg_b
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3560 490 3560 520 {}
N 3560 520 3560 550 {}
N 3560 580 3720 580 {}
N 3460 460 3460 580 {}
N 3460 580 3520 580 {}
C {lab_pin.sym} 3720 580 0 1 {name=l25 lab=AVSS}
T {series stack,
as leg a} 3340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 460 0 0 {name=Mib2_leg_c
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3560 370 3560 400 {}
N 3560 400 3560 430 {}
N 3560 460 3720 460 {}
N 3460 340 3460 460 {}
N 3460 460 3520 460 {}
C {lab_pin.sym} 3720 460 0 1 {name=l26 lab=AVSS}
T {series stack,
as leg a} 3340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 340 0 0 {name=Mib2_leg_d
l=2u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3560 250 3560 280 {}
N 3560 280 3560 310 {}
N 3560 340 3720 340 {}
N 3520 340 3460 340 {}
C {lab_pin.sym} 3720 340 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 3460 340 0 0 {name=l28 lab=ngate}
T {series stack,
as leg a} 3340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 220 0 0 {name=Mib2_switch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3560 190 3560 150 {}
N 3560 150 3760 150 {}
N 3560 220 3720 220 {}
C {lab_pin.sym} 3520 220 0 0 {name=l29 lab=en_buf}
C {lab_pin.sym} 3720 220 0 1 {name=l30 lab=AVSS}
T {drain switch, small
drop at 0.3 uA} 3340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 700 0 0 {name=Mib2_legs_a
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 4060 610 4060 640 {}
N 4060 640 4060 670 {}
N 4060 700 4220 700 {}
N 4060 730 4060 800 {}
N 3960 580 3960 700 {}
N 3960 700 4020 700 {}
T {seven legs
for fast mode} 3860 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 580 0 0 {name=Mib2_legs_b
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 4060 490 4060 520 {}
N 4060 520 4060 550 {}
N 4060 580 4220 580 {}
N 3960 460 3960 580 {}
N 3960 580 4020 580 {}
C {lab_pin.sym} 4220 580 0 1 {name=l31 lab=AVSS}
T {series stack,
as leg a} 3840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 460 0 0 {name=Mib2_legs_c
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 4060 370 4060 400 {}
N 4060 400 4060 430 {}
N 4060 460 4220 460 {}
N 3960 340 3960 460 {}
N 3960 460 4020 460 {}
C {lab_pin.sym} 4220 460 0 1 {name=l32 lab=AVSS}
T {series stack,
as leg a} 3840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 340 0 0 {name=Mib2_legs_d
l=2u
w=1.23u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 4060 250 4060 280 {}
N 4060 280 4060 310 {}
N 4060 340 4220 340 {}
N 4020 340 3960 340 {}
C {lab_pin.sym} 4220 340 0 1 {name=l33 lab=AVSS}
C {lab_pin.sym} 3960 340 0 0 {name=l34 lab=ngate}
T {series stack,
as leg a} 3840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 220 0 0 {name=Mib2_switches
l=0.13u
w=1u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
N 3760 150 4060 150 {}
N 4060 150 4060 190 {}
N 4060 150 4350 150 {}
N 4060 220 4220 220 {}
C {lab_pin.sym} 4020 220 0 0 {name=l35 lab=fast}
C {lab_pin.sym} 4220 220 0 1 {name=l36 lab=AVSS}
T {one drain switch
per leg} 3840 240 0 0 0.2 0.2 {}
T {VCMI reference and buffer} 4500 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 100 0 0 {name=Mref_vcmi
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4560 0 4560 70 {}
N 4560 100 4560 70 {}
N 4560 130 4560 300 {}
N 4560 300 4560 460 {}
N 4560 460 4560 740 {}
C {lab_pin.sym} 4520 100 0 0 {name=l37 lab=pgate}
T {half unit} 4580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4560 770 0 0 {name=Rref_vcmi
w=1u
l=36.3u
model=rppd
body=AVSS
spiceprefix=X
b=9
m=1
}
T {0.25 V at 2.5 uA} 4440 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5020 100 0 0 {name=Mtail_vcmi
l=2u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 5040 0 5040 70 {}
N 5040 100 5040 70 {}
N 5040 130 5040 200 {}
N 4880 200 4920 200 {}
N 4920 200 5040 200 {}
N 5040 200 5200 200 {}
C {lab_pin.sym} 5000 100 0 0 {name=l38 lab=pgate}
T {two units: sinks
the switched load} 5140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 300 0 0 {name=Min_vcmi_ref
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4880 200 4880 270 {}
N 4560 300 4840 300 {}
N 4880 300 5040 300 {}
N 4880 330 4880 560 {}
N 4880 560 4880 620 {}
N 4880 620 4880 670 {}
N 5040 300 5040 320 {}
C {lab_pin.sym} 5040 320 0 1 {name=l39 lab=AVDD}
T {PMOS pair: input
near 0.25 V} 4700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 300 0 1 {name=Min_vcmi_out
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5200 200 5200 270 {}
N 5200 300 5040 300 {}
N 5200 330 5200 440 {}
N 5200 440 5200 670 {}
N 5200 440 5280 440 {}
N 5280 440 5280 300 {}
N 5280 300 5240 300 {}
N 5280 440 5360 440 {}
N 5360 440 5460 440 {}
N 5460 440 5560 440 {}
T {matches the reference side} 5300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 700 0 1 {name=Mload_vcmi_diode
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4880 700 4880 730 {}
N 4880 730 4880 800 {}
N 4920 700 5040 700 {}
N 5040 700 5160 700 {}
N 4880 620 5040 620 {}
N 5040 620 5040 700 {}
T {long mirror for
low offset} 4905 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 700 0 0 {name=Mload_vcmi_out
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5200 700 5200 730 {}
N 5200 730 5200 800 {}
T {long mirror for
low offset} 5060 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 700 0 0 {name=Mclamp_load_vcmi
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4700 670 4700 560 {}
N 4700 560 4760 560 {}
N 4760 560 4880 560 {}
N 4700 700 4700 730 {}
N 4700 730 4700 800 {}
C {lab_pin.sym} 4660 700 0 0 {name=l40 lab=en_b}
T {minimum clamp} 4720 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 700 0 0 {name=Mclamp_vcmi
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5360 670 5360 440 {}
N 5360 700 5360 730 {}
N 5360 730 5360 800 {}
C {lab_pin.sym} 5320 700 0 0 {name=l41 lab=en_b}
T {pulls VCMI to AVSS
in power-down} 5380 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5460 510 0 1 {name=Cvcmi
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
N 5460 440 5460 480 {}
C {lab_pin.sym} 5460 540 0 1 {name=l42 lab=AVSS}
T {3.8 pF against the switched load} 5470 560 0 0 0.2 0.2 {}
T {VCMC reference and buffer} 5900 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6700 100 0 0 {name=Rref_vcmc
w=1u
l=41.5u
model=rppd
body=AVSS
spiceprefix=X
b=9
m=1
}
N 6700 0 6700 70 {}
N 6700 130 6700 500 {}
N 6700 500 6700 670 {}
T {0.3 V below AVDD at 2.5 uA} 6715 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6680 700 0 0 {name=Mref_vcmc
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6700 700 6700 730 {}
N 6700 730 6700 800 {}
C {lab_pin.sym} 6660 700 0 0 {name=l43 lab=ngate}
T {half unit} 6720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6210 620 0 0 {name=Mtail_vcmc
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6230 560 6230 590 {}
N 6230 620 6230 650 {}
N 6230 650 6230 800 {}
C {lab_pin.sym} 6190 620 0 0 {name=l44 lab=ngate}
T {unit tail} 6250 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 500 0 1 {name=Min_vcmc_ref
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6360 200 6360 470 {}
N 6360 530 6360 560 {}
N 6320 560 6360 560 {}
N 6400 500 6600 500 {}
N 6600 500 6700 500 {}
N 6360 500 6230 500 {}
T {NMOS pair: input
near 0.9 V} 6250 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 500 0 0 {name=Min_vcmc_out
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6100 130 6100 360 {}
N 6100 360 6100 470 {}
N 6100 360 5990 360 {}
N 5990 360 5990 500 {}
N 5990 500 6060 500 {}
N 6100 500 6230 500 {}
N 6100 530 6100 560 {}
N 6100 560 6230 560 {}
N 6230 560 6320 560 {}
N 6230 500 6230 480 {}
C {lab_pin.sym} 6230 480 0 1 {name=l45 lab=AVSS}
T {matches the
reference side} 6110 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6340 100 0 0 {name=Mload_vcmc_diode
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6360 0 6360 70 {}
N 6360 100 6360 70 {}
N 6360 130 6360 160 {}
N 6360 160 6360 200 {}
N 6360 160 6230 160 {}
N 6230 160 6230 100 {}
T {wide: saturated
0.2 V below AVDD} 6250 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 100 0 1 {name=Mload_vcmc_out
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6100 0 6100 70 {}
N 6100 100 6100 70 {}
N 6140 100 6230 100 {}
N 6230 100 6320 100 {}
T {wide: saturated
0.2 V below AVDD} 6110 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 100 0 1 {name=Mclamp_load_vcmc
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6540 0 6540 70 {}
N 6540 100 6540 70 {}
N 6540 130 6540 200 {}
N 6540 200 6450 200 {}
N 6450 200 6360 200 {}
C {lab_pin.sym} 6580 100 0 1 {name=l46 lab=en_buf}
T {minimum clamp} 6560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 700 0 0 {name=Mclamp_vcmc
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5940 670 5940 360 {}
N 5940 700 5940 730 {}
N 5940 730 5940 800 {}
N 5990 360 5940 360 {}
N 5940 360 5800 360 {}
N 5800 360 5760 360 {}
C {lab_pin.sym} 5900 700 0 0 {name=l47 lab=en_b}
T {pulls VCMC to AVSS
in power-down} 5780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5800 640 0 0 {name=Cvcmc
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
N 5800 360 5800 610 {}
N 5800 670 5800 690 {}
C {lab_pin.sym} 5800 690 0 0 {name=l48 lab=AVSS}
T {3 pF: smaller load 0.6 pF, faster wake} 5560 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 350 0 0 {name=Cwire_pgate
model=cparasitic
C=3f
spiceprefix=X
}
N 2080 300 2080 320 {}
C {lab_pin.sym} 2080 380 0 1 {name=l49 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2500 450 0 0 {name=Cwire_ngate
model=cparasitic
C=3f
spiceprefix=X
}
N 2500 400 2500 420 {}
C {lab_pin.sym} 2500 480 0 1 {name=l50 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2080 710 0 0 {name=Cwire_degen
model=cparasitic
C=3f
spiceprefix=X
}
N 2200 680 2080 680 {}
C {lab_pin.sym} 2080 740 0 1 {name=l51 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1700 550 2 1 {name=Cwire_sense
model=cparasitic
C=3f
spiceprefix=X
}
N 1700 600 1700 580 {}
C {lab_pin.sym} 1700 520 0 1 {name=l52 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=Cwire_start_supply
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1760 230 0 1 {name=l53 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1760 340 0 0 {name=Cwire_start_stack
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1760 370 0 1 {name=l54 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 380 450 0 0 {name=Cwire_en_b
model=cparasitic
C=3f
spiceprefix=X
}
N 380 400 380 420 {}
C {lab_pin.sym} 380 480 0 1 {name=l55 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 660 450 0 0 {name=Cwire_en_buf
model=cparasitic
C=3f
spiceprefix=X
}
N 660 400 660 420 {}
C {lab_pin.sym} 660 480 0 1 {name=l56 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1300 350 2 1 {name=Cwire_fast
model=cparasitic
C=3f
spiceprefix=X
}
N 1300 400 1300 380 {}
C {lab_pin.sym} 1300 320 0 1 {name=l57 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1120 230 2 1 {name=Cwire_fast_stack
model=cparasitic
C=3f
spiceprefix=X
}
N 1120 280 1120 260 {}
C {lab_pin.sym} 1120 200 0 1 {name=l58 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2980 490 0 0 {name=Cwire_ib1_leg
model=cparasitic
C=3f
spiceprefix=X
}
N 2900 460 2980 460 {}
C {lab_pin.sym} 2980 520 0 1 {name=l59 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 3240 490 0 0 {name=Cwire_ib1_legs
model=cparasitic
C=3f
spiceprefix=X
}
N 3160 460 3240 460 {}
C {lab_pin.sym} 3240 520 0 1 {name=l60 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 3720 310 0 0 {name=Cwire_ib2_leg
model=cparasitic
C=3f
spiceprefix=X
}
N 3560 280 3720 280 {}
C {sg13g2_pr/cap_cpara.sym} 4220 310 0 0 {name=Cwire_ib2_legs
model=cparasitic
C=3f
spiceprefix=X
}
N 4060 280 4220 280 {}
C {sg13g2_pr/cap_cpara.sym} 3720 670 0 0 {name=Cwire_ib2_leg_a
model=cparasitic
C=3f
spiceprefix=X
}
N 3560 640 3720 640 {}
C {lab_pin.sym} 3720 700 0 1 {name=l63 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 3720 550 0 0 {name=Cwire_ib2_leg_b
model=cparasitic
C=3f
spiceprefix=X
}
N 3560 520 3720 520 {}
C {sg13g2_pr/cap_cpara.sym} 3720 430 0 0 {name=Cwire_ib2_leg_c
model=cparasitic
C=3f
spiceprefix=X
}
N 3560 400 3720 400 {}
C {sg13g2_pr/cap_cpara.sym} 4220 670 0 0 {name=Cwire_ib2_legs_a
model=cparasitic
C=3f
spiceprefix=X
}
N 4060 640 4220 640 {}
C {lab_pin.sym} 4220 700 0 1 {name=l66 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 4220 550 0 0 {name=Cwire_ib2_legs_b
model=cparasitic
C=3f
spiceprefix=X
}
N 4060 520 4220 520 {}
C {sg13g2_pr/cap_cpara.sym} 4220 430 0 0 {name=Cwire_ib2_legs_c
model=cparasitic
C=3f
spiceprefix=X
}
N 4060 400 4220 400 {}
C {sg13g2_pr/cap_cpara.sym} 3030 100 2 1 {name=Cwire_ib1
model=cparasitic
C=3f
spiceprefix=X
}
N 3030 150 3030 130 {}
C {lab_pin.sym} 3030 70 0 1 {name=l69 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 3760 100 2 1 {name=Cwire_ib2
model=cparasitic
C=3f
spiceprefix=X
}
N 3760 150 3760 130 {}
C {lab_pin.sym} 3760 70 0 1 {name=l70 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 4640 490 0 0 {name=Cwire_ref_vcmi
model=cparasitic
C=3f
spiceprefix=X
}
N 4560 460 4640 460 {}
C {lab_pin.sym} 4640 520 0 1 {name=l71 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 4920 160 2 0 {name=Cwire_tail_vcmi
model=cparasitic
C=3f
spiceprefix=X
}
N 4920 200 4920 190 {}
C {lab_pin.sym} 4920 130 0 0 {name=l72 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 4760 610 0 0 {name=Cwire_load_vcmi
model=cparasitic
C=3f
spiceprefix=X
}
N 4760 560 4760 580 {}
C {lab_pin.sym} 4760 640 0 1 {name=l73 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 6600 550 0 0 {name=Cwire_ref_vcmc
model=cparasitic
C=3f
spiceprefix=X
}
N 6600 500 6600 520 {}
C {lab_pin.sym} 6600 580 0 1 {name=l74 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 6320 610 0 0 {name=Cwire_tail_vcmc
model=cparasitic
C=3f
spiceprefix=X
}
N 6320 560 6320 580 {}
C {lab_pin.sym} 6320 640 0 1 {name=l75 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 6450 250 0 0 {name=Cwire_load_vcmc
model=cparasitic
C=3f
spiceprefix=X
}
N 6450 200 6450 220 {}
C {lab_pin.sym} 6450 280 0 1 {name=l76 lab=AVSS}
