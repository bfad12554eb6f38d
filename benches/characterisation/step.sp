OTA step settling in an idealised first integrator
.include ota.inc

* end of p2 in clock n: p2 rises 63.5 ns into each clock and is held for 60 ns
.csparam period={period}

.save v(outp) v(outn)
.tran 0.1n {23*period}

.control
set num_threads=1
run
let vd = v(outp) - v(outn)

* settle the 23rd integration within its p2
let tstart = 63.5n + 22*period + 0.1n
let tend = 63.5n + 22*period + 60n
meas tran vfin find vd at=$&tend
meas tran vstart find vd at=$&tstart
let err = abs(vd - vfin)
meas tran tlast when err=150u cross=last from=$&tstart to=$&tend
let settle_ns = (tlast - tstart)*1e9
let step_mv = (vfin - vstart)*1e3
print settle_ns step_mv
.endc
.end
