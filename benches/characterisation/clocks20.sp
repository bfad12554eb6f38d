pecan-notch twenty clocks, for the simulator's speed
.include ../../spice/pecan_notch.spice
.param slow=0
.param vin={0.3*(vrefp - vrefn)}
.include ../dcinput.inc
.include ../clocking.inc

* RUN and SLOWQ from sources, RUN two clocks after EN, so that every clock of the run converts
vrun runs 0 pwl(0 0 {ten + 1.75*tclk + 0.2n} 0 {ten + 1.75*tclk + 0.3n} {vdd})
rrun runs run 50
vslow slows 0 0
rslow slows slowq 50

.save v(bs)
.tran {tclk/20} {ten + 20*tclk}

.control
set num_threads=1
run
rusage time totiter
quit
.endc
.end
