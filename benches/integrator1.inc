* First integrator with its bias, phases and next-stage load
.include ../spice/int1.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include supplies.inc
.include dcinput.inc

* Include the bias and clock-generator netlists here, so that a configuration that lists the first
* integrator alone still has them. Where they are listed cells, signoff supplies them in place of these.

* clock, held low from tcut on
vclk ckrs 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk ckrs ckr 1k
bclk clks 0 v = time < tcut ? v(ckr) : 0
rclks clks clk 50

* fast mode, EN at ten, RUN at trun
ven ens 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
ren ens en 50
vrun runs 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun runs run 50
vslow slows 0 0
rslow slows slowq 50

* resonator input
vx2p x2ps 0 {vcm + vx2/2}
rx2p x2ps x2p 100
vx2n x2ns 0 {vcm - vx2/2}
rx2n x2ns x2n 100

xbias avdd 0 en slowq ib1 ib2 vcmi vcmc bias
xclk dvdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen
xint1 avdd 0 dvdd inp inn vrefp vrefn vcmi vcm bs bsb bz x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db run en ib1 x1p x1n int1

* next-stage load: the second integrator's sampling capacitor and the adder's x1 branch
xlx1p x1p 0 cap_cmim w=4.03u l=4.03u m=6
xlx1n x1n 0 cap_cmim w=4.03u l=4.03u m=6
