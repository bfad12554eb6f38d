v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen} -300 -300 0 0 0.5 0.5 {}
C {iopin.sym} -220 -200 0 1 {name=p1 lab=DVDD}
C {iopin.sym} -220 -170 0 1 {name=p2 lab=DVSS}
C {ipin.sym} 20 360 0 0 {name=p3 lab=CLK}
C {ipin.sym} 20 -320 0 0 {name=p13 lab=EN}
C {opin.sym} 1200 -200 0 0 {name=p4 lab=P1}
C {opin.sym} 1200 -120 0 0 {name=p5 lab=P1B}
C {opin.sym} 1200 -40 0 0 {name=p6 lab=P1D}
C {opin.sym} 1200 40 0 0 {name=p7 lab=P1DB}
C {opin.sym} 1200 920 0 0 {name=p8 lab=P2}
C {opin.sym} 1200 840 0 0 {name=p9 lab=P2B}
C {opin.sym} 1200 760 0 0 {name=p10 lab=P2D}
C {opin.sym} 1200 680 0 0 {name=p11 lab=P2DB}
C {opin.sym} 1200 -280 0 0 {name=p12 lab=CLKC}
T {digital cells on DVDD and DVSS} -200 -210 0 0 0.2 0.2 {}
T {inverted clock for the p2 side} -300 390 0 0 0.2 0.2 {}
N 20 360 60 360 {}
N 60 -280 60 100 {}
N 60 100 60 360 {}
N 60 360 60 620 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 620 0 0 {name=xclkb VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 60 620 80 620 {}
N 160 620 180 620 {}
N 180 620 240 620 {}
T {drives one gate input} 0 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 160 -300 2 1 {name=xclkc VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 60 -280 100 -280 {}
N 20 -320 100 -320 {}
N 220 -300 240 -300 {}
N 240 -300 240 -280 {}
N 240 -280 1200 -280 {}
T {x2 for the comparator tail and precharge.
Held low while EN is low, which keeps the
StrongARM in reset and its outputs at AVDD} 260 -272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 180 670 0 0 {name=cw0 model=cparasitic C=2f spiceprefix=X}
N 180 620 180 640 {}
C {lab_pin.sym} 180 700 0 1 {name=l1 lab=DVSS}
T {phase 1} 120 0 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 120 0 0 {name=xgate1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 60 100 240 100 {}
N 360 120 380 120 {}
N 380 120 420 120 {}
N 420 120 560 120 {}
T {opens p1 only after p2d has fallen} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 170 0 0 {name=cwe1 model=cparasitic C=2f spiceprefix=X}
N 380 120 380 140 {}
C {lab_pin.sym} 380 200 0 1 {name=l2 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 -200 0 0 {name=xp1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 420 120 420 -120 {}
N 420 -120 420 -200 {}
N 420 -200 460 -200 {}
N 540 -200 1200 -200 {}
T {x4 driver for up to 200 fF
of switch gates} 440 -172 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 -120 0 0 {name=xp1b VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 420 -120 460 -120 {}
N 540 -120 1200 -120 {}
T {buffer keeps the complement
within one stage of the phase} 440 -92 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 120 0 0 {name=xdelay1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 640 120 680 120 {}
N 680 120 720 120 {}
N 720 120 860 120 {}
T {weakest cell: the
capacitor sets the delay} 470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 190 0 1 {name=cdelay1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
N 680 120 680 160 {}
N 680 220 680 240 {}
C {lab_pin.sym} 680 240 0 0 {name=l3 lab=DVSS}
T {delays the bottom-plate phase
behind the top-plate one} 695 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 800 -40 0 0 {name=xp1d VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 720 120 720 40 {}
N 720 40 720 -40 {}
N 720 -40 760 -40 {}
N 840 -40 1200 -40 {}
T {x4 driver, sharpens the
slow delayed edge} 740 -12 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 40 0 0 {name=xp1db VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 720 40 760 40 {}
N 840 40 1200 40 {}
T {x4 driver} 740 68 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 120 0 0 {name=xgap1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 940 120 1010 120 {}
N 1010 120 1120 120 {}
N 1120 120 1120 340 {}
N 1120 340 220 340 {}
N 220 340 220 580 {}
N 220 580 240 580 {}
T {weakest cell: the
capacitor sets the gap} 835 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1010 250 0 0 {name=cgap1
model=cap_cmim
w=10.5u
l=10.5u
m=1
spiceprefix=X
}
N 1010 120 1010 220 {}
N 1010 280 1010 300 {}
C {lab_pin.sym} 1010 300 0 1 {name=l4 lab=DVSS}
T {sets the non-overlap gap,
0.5 ns at the fast corner} 800 285 0 0 0.2 0.2 {}
T {phase 2} 120 740 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 600 2 1 {name=xgate2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 360 600 380 600 {}
N 380 600 420 600 {}
N 420 600 560 600 {}
T {opens p2 only after
p1d has fallen} 270 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 550 2 1 {name=cwe2 model=cparasitic C=2f spiceprefix=X}
N 380 600 380 580 {}
N 380 520 380 500 {}
C {lab_pin.sym} 380 500 0 1 {name=l5 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 920 0 0 {name=xp2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 420 600 420 840 {}
N 420 840 420 920 {}
N 420 920 460 920 {}
N 540 920 1200 920 {}
T {x4 driver for up to 200 fF
of switch gates} 440 948 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 840 0 0 {name=xp2b VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 420 840 460 840 {}
N 540 840 1200 840 {}
T {buffer keeps the complement
within one stage of the phase} 440 868 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=xdelay2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 640 600 680 600 {}
N 680 600 720 600 {}
N 720 600 860 600 {}
T {weakest cell: the
capacitor sets the delay} 470 548 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 530 2 0 {name=cdelay2
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
N 680 600 680 560 {}
N 680 500 680 480 {}
C {lab_pin.sym} 680 480 0 0 {name=l6 lab=DVSS}
T {delays the bottom-plate phase
behind the top-plate one} 695 475 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 800 760 0 0 {name=xp2d VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 720 600 720 680 {}
N 720 680 720 760 {}
N 720 760 760 760 {}
N 840 760 1200 760 {}
T {x4 driver, sharpens the
slow delayed edge} 740 788 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 680 0 0 {name=xp2db VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 720 680 760 680 {}
N 840 680 1200 680 {}
T {x4 driver} 740 708 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 600 0 0 {name=xgap2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
N 940 600 1010 600 {}
N 1010 600 1140 600 {}
N 1140 600 1140 380 {}
N 1140 380 200 380 {}
N 200 380 200 140 {}
N 200 140 240 140 {}
T {weakest cell: the
capacitor sets the gap} 835 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1010 470 2 1 {name=cgap2
model=cap_cmim
w=10.5u
l=10.5u
m=1
spiceprefix=X
}
N 1010 600 1010 500 {}
N 1010 440 1010 420 {}
C {lab_pin.sym} 1010 420 0 1 {name=l7 lab=DVSS}
T {sets the non-overlap gap,
0.5 ns at the fast corner} 800 415 0 0 0.2 0.2 {}
