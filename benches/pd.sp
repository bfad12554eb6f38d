pecan-notch power-down current
.include ../spice/pecan_notch.spice
.param vin={0.3*(vrefp - vrefn)}
.include dcinput.inc
.include modulator.inc

* enabled for twelve clocks so that the latch holds a decision, then EN low and the clock held low for
* 100 ms; the logic never reaches its wake count, so RUN stays low
.param tclk=125n
.param toff={12*tclk + 1n}
.param tsleep=100m
vclk ckrs 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk} 13)
rclk ckrs ckr 1k
bclk clks 0 v = time < toff ? v(ckr) : 0
rclks clks clk 50
ven ens 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk + 100p} {vdd} {toff} {vdd} {toff + 100p} 0)
ren ens en 50
vslow slows 0 0
rslow slows slowin 50
.include logic.inc

* The clock's edges are breakpoints, so no step crosses one, and the pulse count ends them once the clock
* stops. The step may then grow to 100 us, since a 5 ns cap over the sleep would take 20 million steps.
.save i(vavdd) i(vdvdd) v(bs)
.tran 1u {toff + tsleep} 0 100u

* a transient, since a failed operating point would fall back to one silently; leakage moves the adder's
* top plates for tens of milliseconds, so the currents are read over the last millisecond of the sleep
.meas tran iavdd avg i(vavdd) from={toff + tsleep - 1m} to={toff + tsleep}
.meas tran idvdd avg i(vdvdd) from={toff + tsleep - 1m} to={toff + tsleep}
.meas tran iavdd_ua param='-iavdd*1e6'
.meas tran idvdd_ua param='-idvdd*1e6'

.control
set num_threads=1
set xtrtol=7
run
quit
.endc
.end
