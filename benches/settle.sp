pecan-notch first integrator settling, largest step
.param vin={vrefp - vrefn}

* fast mode; RUN at the start of clock 25, whose p2 is stretched to show the whole tail
.param tclk=125n
.param ten={tclk}
.param nrun=25
.param trun={nrun*tclk + 0.2n}
.param tcut={(nrun + 0.5)*tclk + 1n}
.param tstop={tcut + 400n}

* DAC held at -FS against an input at +FS, no resonator input
.param alt=0
.param vx2=0
.include integrator1.inc
.include bits.inc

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

* overshoot past the final value, as a sign of the loop's damping (the step is positive)
meas tran x1peak max x1 from=$&tsels to=$&tend
let overshoot_pct = (x1peak - x1end)/(x1end - x1start)*100
print window_ns t_ns step_mv overshoot_pct
quit
.endc
.end
