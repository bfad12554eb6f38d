pecan-notch power-down current after a power-up with EN low
.include ../spice/pecan_notch.spice

* Supplies ramp up with EN, the clock and RUN held low. The reference, the common mode and the inputs at
* VCM are there from the start, as another domain can supply them before the ADC's supply is up.
.param tramp=10u
.param tsleep=100m
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {vdd})

* Break the ramp every 0.5 us. With steps of up to 100 us across it, ngspice found no solution at the slow
* corner with the supply near 0.3 V.
vtick tick 0 pulse(0 1 0 0.5u 0.5u 1f 1u {ceil(2*tramp/1u)})
rtick tick 0 1k

.include reference.inc
.param vin=0
.include dcinput.inc

* control inputs as the logic holds them in reset, which passes SLOW straight to the bias
ven ens 0 0
ren ens en 50
vclk clks 0 0
rclk clks clk 50
vrun runs 0 0
rrun runs run 50
vslow slows 0 0
rslow slows slowq 50

* rshunt as in the other whole-modulator decks
.options reltol=1e-3 rshunt=1e12
xdut avdd 0 dvdd 0 inp inn vrefp vrefn vcm clk en slowq run bs pecan_notch

.save i(vavdd) i(vdvdd)
.tran 1u {tramp + tsleep} 0 100u

* the currents over the last millisecond of the sleep
.meas tran iavdd avg i(vavdd) from={tramp + tsleep - 1m} to={tramp + tsleep}
.meas tran idvdd avg i(vdvdd) from={tramp + tsleep - 1m} to={tramp + tsleep}
.meas tran iavdd_ua param='-iavdd*1e6'
.meas tran idvdd_ua param='-idvdd*1e6'

.control
set num_threads=1
run
quit
.endc
.end
