* Integrators apart, each input from the bench
.include ../spice/int1.spice
.include ../spice/int2.spice
.include supplies.inc

* fast mode; RUN after the bias has settled, just after a rising clock edge
.param tclk=125n
.param ten={tclk}
.param nrun=20
.param trun={ten + nrun*tclk + 0.2n}

vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk clks clk 50
ven ens 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
ren ens en 50
vrun runs 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun runs run 50
vslow slows 0 0
rslow slows slowq 50

* bit alternating, changed in mid-p1 so that the DAC sees one level a phase
vbs bss 0 pulse(0 {vdd} {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rbs bss bs 50
vbsb bsbs 0 pulse({vdd} 0 {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rbsb bsbs bsb 50

* the resonator input of the first and the input of the second
vx2p x2ps 0 {vcm + vx2/2}
rx2p x2ps x2p 100
vx2n x2ns 0 {vcm - vx2/2}
rx2n x2ns x2n 100
vy1p y1ps 0 {vcm + vx1/2}
ry1p y1ps y1p 100
vy1n y1ns 0 {vcm - vx1/2}
ry1n y1ns y1n 100

xbias avdd 0 en slowq ib1 ib2 vcmi vcmc bias
xclk dvdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen
xint1 avdd 0 dvdd inp inn vrefp vrefn vcmi vcm bs bsb x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db run en ib1 x1p x1n int1
xint2 avdd 0 dvdd 0 y1p y1n vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db run en ib2 x2op x2on int2

* next-stage loads: the second integrator's sampling and the adder, the resonator and the adder
xlx1p x1p 0 cap_cmim w=4.03u l=4.03u m=6
xlx1n x1n 0 cap_cmim w=4.03u l=4.03u m=6
xlx2p x2op 0 cap_cmim w=4.03u l=4.03u m=9
xlx2n x2on 0 cap_cmim w=4.03u l=4.03u m=9

* sample instants: end of p1 for the first integrator, end of p2 for the second, clocks 1 and 1 + n after RUN
.csparam tx1a={trun + 1*tclk + tclk/2 - 3n}
.csparam tx1b={trun + (1 + ncount)*tclk + tclk/2 - 3n}
.csparam tx2a={trun + 1*tclk + tclk - 3n}
.csparam tx2b={trun + (1 + ncount)*tclk + tclk - 3n}
.csparam ncount={ncount}
.param tstop={trun + (ncount + 2.5)*tclk}
