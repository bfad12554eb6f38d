pecan-notch power-down current
.include ../spice/pecan_notch.spice
.param vin={0.3*(vrefp - vrefn)}
.include modulator.inc

* clock held low, EN and RUN low
vclk clks 0 0
rclk clks clk 50
ven ens 0 0
ren ens en 50
vrun runs 0 0
rrun runs run 50
vslow slows 0 0
rslow slows slowq 50

.save i(vavdd) i(vdvdd)
.tran 2n 4u

* a transient, since a failed operating point would fall back to one silently
.meas tran iavdd avg i(vavdd) from=3u to=4u
.meas tran idvdd avg i(vdvdd) from=3u to=4u
.meas tran iavdd_ua param='-iavdd*1e6'
.meas tran idvdd_ua param='-idvdd*1e6'

.control
set num_threads=1
run
quit
.endc
.end
