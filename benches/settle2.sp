pecan-notch second integrator settling, largest step in the loop
.include ../spice/int2.spice
.include supplies.inc

* fast mode; RUN at the start of clock 25, clock held high from clock 26 to show the whole tail of p1
.param slow=0
.param tclk=125n
.param ten={tclk}
.param nrun=25
.param trun={nrun*tclk + 0.2n}
.param tcut={(nrun + 1)*tclk + 1n}
.param tstop={tcut + 400n}

* x1 steps to half of full scale for the p2 of clock 25, the largest that it takes in the loop
.param vstep={0.5*(vrefp - vrefn)}
.param tx1={(nrun + 0.25)*tclk}

vclk ckrs 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk ckrs ckr 1k
bclk clks 0 v = time < tcut ? v(ckr) : {vdd}
rclks clks clk 50

ven ens 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
ren ens en 50
vrun runs 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun runs run 50
vslow slows 0 {slow*vdd}
rslow slows slowq 50

vx1p x1ps 0 pwl(0 {vcm} {tx1} {vcm} {tx1 + 100p} {vcm + vstep/2})
rx1p x1ps x1p 100
vx1n x1ns 0 pwl(0 {vcm} {tx1} {vcm} {tx1 + 100p} {vcm - vstep/2})
rx1n x1ns x1n 100

xbias avdd 0 en slowq ib1 ib2 vcmi vcmc bias
xclk dvdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen
xint2 avdd 0 dvdd 0 x1p x1n vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db run en ib2 x2p x2n int2

* next-stage load: the resonator and the adder's x2 branch
xlx2p x2p 0 cap_cmim w=4.03u l=4.03u m=9
xlx2n x2n 0 cap_cmim w=4.03u l=4.03u m=9

.csparam vhalf={vdd/2}
.csparam tnormal={(nrun - 1)*tclk - 1n}
.csparam tstep={(nrun + 1)*tclk - 1n}
.csparam tend={tstop - 1n}
.save v(x2p) v(x2n) v(p1d) v(clkc)
.tran 0.2n {tstop}

* window of a normal clock: p1d until the comparator fires
.control
set num_threads=1
run
meas tran tp1d when v(p1d)=$&vhalf rise=1 td=$&tnormal
meas tran tfire when v(clkc)=$&vhalf rise=1 td=$&tp1d
let window_ns = (tfire - tp1d)*1e9

* tail of the held p1, to 0.1% of the step
meas tran tp1ds when v(p1d)=$&vhalf rise=1 td=$&tstep
let x2 = v(x2p) - v(x2n)
meas tran x2start find x2 at=$&tp1ds
meas tran x2end find x2 at=$&tend
let step_mv = (x2end - x2start)*1e3
let band = abs(x2end - x2start)*1e-3
let err = abs(x2 - x2end)
meas tran tlast when err=$&band fall=last
let t_ns = (tlast - tp1ds)*1e9
let spare_ns = window_ns - t_ns
print window_ns t_ns step_mv spare_ns
quit
.endc
.end
