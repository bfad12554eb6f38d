v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen} -200 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=DVDD}
C {iopin.sym} -400 -270 0 1 {name=p2 lab=DVSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -210 0 1 {name=p4 lab=P1}
C {opin.sym} -300 -180 0 1 {name=p5 lab=P1B}
C {opin.sym} -300 -150 0 1 {name=p6 lab=P1D}
C {opin.sym} -300 -120 0 1 {name=p7 lab=P1DB}
C {opin.sym} -300 -90 0 1 {name=p8 lab=P2}
C {opin.sym} -300 -60 0 1 {name=p9 lab=P2B}
C {opin.sym} -300 -30 0 1 {name=p10 lab=P2D}
C {opin.sym} -300 0 0 1 {name=p11 lab=P2DB}
C {opin.sym} -300 30 0 1 {name=p12 lab=CLKC}
T {inverted clock for the p2 side, comparator clock} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xclkb VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 40 -300 0 1 {name=l14 lab=clkb}
T {drives one gate input} -40 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -300 0 0 {name=xclkc VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -300 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 240 -300 0 1 {name=l16 lab=CLKC}
T {drives the comparator tail and precharge gates} 160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -220 0 0 {name=cw0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -250 0 1 {name=l17 lab=clkb}
C {lab_pin.sym} 0 -190 0 1 {name=l18 lab=DVSS}
T {phase 1} -200 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=xgate1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} -60 20 0 0 {name=l20 lab=gap2}
C {lab_pin.sym} 60 0 0 1 {name=l21 lab=enable1}
T {opens p1 only after p2d has fallen} -40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 60 0 0 {name=cwe1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 30 0 1 {name=l22 lab=enable1}
C {lab_pin.sym} 100 90 0 1 {name=l23 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 250 -40 0 0 {name=xp1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -40 0 0 {name=l24 lab=enable1}
C {lab_pin.sym} 290 -40 0 1 {name=l25 lab=P1}
T {x4 driver for up to 200 fF of switch gates} 210 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 250 40 0 0 {name=xp1b VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 210 40 0 0 {name=l26 lab=enable1}
C {lab_pin.sym} 290 40 0 1 {name=l27 lab=P1B}
T {buffer keeps the complement within one stage of the phase} 210 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 0 0 0 {name=xdelay1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 410 0 0 0 {name=l28 lab=enable1}
C {lab_pin.sym} 490 0 0 1 {name=l29 lab=late1}
T {weakest cell: the capacitor sets the delay} 410 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 80 0 0 {name=cdelay1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 50 0 1 {name=l30 lab=late1}
C {lab_pin.sym} 520 110 0 1 {name=l31 lab=DVSS}
T {delays the bottom-plate phase behind the top-plate one} 560 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 650 -40 0 0 {name=xp1d VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 610 -40 0 0 {name=l32 lab=late1}
C {lab_pin.sym} 690 -40 0 1 {name=l33 lab=P1D}
T {x4 driver, sharpens the slow delayed edge} 610 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 40 0 0 {name=xp1db VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 610 40 0 0 {name=l34 lab=late1}
C {lab_pin.sym} 690 40 0 1 {name=l35 lab=P1DB}
T {x4 driver} 610 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 0 0 0 {name=xgap1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 810 0 0 0 {name=l36 lab=late1}
C {lab_pin.sym} 890 0 0 1 {name=l37 lab=gap1}
T {weakest cell: the capacitor sets the gap} 810 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 80 0 0 {name=cgap1
model=cap_cmim
w=10.5u
l=10.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 920 50 0 1 {name=l38 lab=gap1}
C {lab_pin.sym} 920 110 0 1 {name=l39 lab=DVSS}
T {sets the non-overlap gap, 0.5 ns at the fast corner} 960 70 0 0 0.2 0.2 {}
T {phase 2} -200 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 400 0 0 {name=xgate2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} -60 380 0 0 {name=l40 lab=clkb}
C {lab_pin.sym} -60 420 0 0 {name=l41 lab=gap1}
C {lab_pin.sym} 60 400 0 1 {name=l42 lab=enable2}
T {opens p2 only after p1d has fallen} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 460 0 0 {name=cwe2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 430 0 1 {name=l43 lab=enable2}
C {lab_pin.sym} 100 490 0 1 {name=l44 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 250 360 0 0 {name=xp2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 210 360 0 0 {name=l45 lab=enable2}
C {lab_pin.sym} 290 360 0 1 {name=l46 lab=P2}
T {x4 driver for up to 200 fF of switch gates} 210 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 250 440 0 0 {name=xp2b VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 210 440 0 0 {name=l47 lab=enable2}
C {lab_pin.sym} 290 440 0 1 {name=l48 lab=P2B}
T {buffer keeps the complement within one stage of the phase} 210 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 400 0 0 {name=xdelay2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 410 400 0 0 {name=l49 lab=enable2}
C {lab_pin.sym} 490 400 0 1 {name=l50 lab=late2}
T {weakest cell: the capacitor sets the delay} 410 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=cdelay2
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 450 0 1 {name=l51 lab=late2}
C {lab_pin.sym} 520 510 0 1 {name=l52 lab=DVSS}
T {delays the bottom-plate phase behind the top-plate one} 560 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 650 360 0 0 {name=xp2d VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 610 360 0 0 {name=l53 lab=late2}
C {lab_pin.sym} 690 360 0 1 {name=l54 lab=P2D}
T {x4 driver, sharpens the slow delayed edge} 610 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 440 0 0 {name=xp2db VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 610 440 0 0 {name=l55 lab=late2}
C {lab_pin.sym} 690 440 0 1 {name=l56 lab=P2DB}
T {x4 driver} 610 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 400 0 0 {name=xgap2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 810 400 0 0 {name=l57 lab=late2}
C {lab_pin.sym} 890 400 0 1 {name=l58 lab=gap2}
T {weakest cell: the capacitor sets the gap} 810 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 480 0 0 {name=cgap2
model=cap_cmim
w=10.5u
l=10.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 920 450 0 1 {name=l59 lab=gap2}
C {lab_pin.sym} 920 510 0 1 {name=l60 lab=DVSS}
T {sets the non-overlap gap, 0.5 ns at the fast corner} 960 470 0 0 0.2 0.2 {}
