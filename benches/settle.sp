pecan-notch first integrator settling, largest step
.include ../spice/int1.spice
.include ../spice/int2.spice
.include ../spice/quantizer.spice
.param vin={vrefp - vrefn}
.include supplies.inc

* fast mode; RUN at the start of clock 25, whose p2 is stretched to show the whole tail
.param tclk=125n
.param nrun=25
.param trun={nrun*tclk + 0.2n}
.param tcut={(nrun + 0.5)*tclk + 1n}
.param tstop={tcut + 400n}

vclk ckrs 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk ckrs ckr 1k
bclk clks 0 v = time < tcut ? v(ckr) : 0
rclks clks clk 50
ven ens 0 pwl(0 0 {tclk} 0 {tclk + 100p} {vdd})
ren ens en 50
vrun runs 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun runs run 50
vslow slows 0 0
rslow slows slowq 50

* DAC held at -FS against an input at +FS
vbs bss 0 0
rbs bss bs 50
vbsb bsbs 0 {vdd}
rbsb bsbs bsb 50

xbias avdd 0 en slowq ib1 ib2 vcmi vcmc bias
xclk dvdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen
xint1 avdd 0 dvdd inp inn vrefp vrefn vcmi vcm bs bsb x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db run en ib1 x1p x1n int1
xint2 avdd 0 dvdd 0 x1p x1n vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db run en ib2 x2p x2n int2
xq avdd 0 dvdd 0 inp inn x1p x1n x2p x2n vcm vcmc p1 p1b p1d p1db p2 p2b p2d p2db clkc bsq bsqb quantizer

.csparam vhalf={vdd/2}
.csparam tnormal={(nrun - 1)*tclk}
.csparam tstep={nrun*tclk}
.csparam tend={tstop - 1n}
.save v(x1p) v(x1n) v(p2) v(xint1.seln)
.tran 0.2n {tstop}

* window of a normal clock: DAC connected until p2 opens the summing node
.control
set num_threads=1
run
meas tran tseln when v(xint1.seln)=$&vhalf rise=1 td=$&tnormal
meas tran tp2n when v(p2)=$&vhalf fall=1 td=$&tseln
let window_ns = (tp2n - tseln)*1e9

* tail of the stretched p2, to 0.1% of a 1 FS step (150 uV differential)
meas tran tsels when v(xint1.seln)=$&vhalf rise=1 td=$&tstep
let x1 = v(x1p) - v(x1n)
meas tran x1start find x1 at=$&tsels
meas tran x1end find x1 at=$&tend
let err = abs(x1 - x1end)
meas tran tlast when err=150u fall=last
let t_ns = (tlast - tsels)*1e9
let step_mv = (x1end - x1start)*1e3
print window_ns t_ns step_mv
quit
.endc
.end
