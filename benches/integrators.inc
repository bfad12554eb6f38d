* Integrators apart, each input from the bench

* Relax reltol to 1e-3 and cap the step at 4 ns (the decks' .tran). The drifts rest on charge balance,
* which gear integration keeps: the resonator's ratio moved by 0.0001 and the run took 2.5 times less.
.options reltol=1e-3
.include ../spice/int2.spice

* fast mode, bit alternating; RUN after the bias has settled, just after a rising clock edge
.param tclk=125n
.param ten={tclk}
.param nrun=20
.param trun={ten + nrun*tclk + 0.2n}
.param tcut=1
.param alt=1
.include integrator1.inc
.include bits.inc

* input of the second integrator
vy1p y1ps 0 {vcm + vx1/2}
ry1p y1ps y1p 100
vy1n y1ns 0 {vcm - vx1/2}
ry1n y1ns y1n 100

xint2 avdd 0 dvdd 0 y1p y1n vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db run en ib2 x2op x2on int2

* next-stage load: the resonator and the adder's x2 branch
xlx2p x2op 0 cap_cmim w=4.03u l=4.03u m=9
xlx2n x2on 0 cap_cmim w=4.03u l=4.03u m=9

* sample instants: end of p1 for the first integrator, end of p2 for the second, clocks 1 and 1 + n after RUN
.csparam tx1a={trun + 1*tclk + tclk/2 - 3n}
.csparam tx1b={trun + (1 + ncount)*tclk + tclk/2 - 3n}
.csparam tx2a={trun + 1*tclk + tclk - 3n}
.csparam tx2b={trun + (1 + ncount)*tclk + tclk - 3n}
.csparam ncount={ncount}
.param tstop={trun + (ncount + 2.5)*tclk}
