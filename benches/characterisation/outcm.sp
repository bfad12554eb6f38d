OTA output common mode in an idealised first integrator
.include ota.inc

* Pull 50 fC out of CMC early to watch the CMFB restore the common mode
ikick cmc 0 pulse(0 10u 5n 100p 100p 5n 1)

* end of p2 in clock n: p2 rises 63.5 ns into each clock and is held for 60 ns
.csparam period={period}

.save v(outp) v(outn)
.tran 0.1n {23*period}

.control
set num_threads=1
run
let vc = (v(outp) + v(outn))/2

* read the common mode at the end of p2 in clocks 2, 9 and 22
let tfirst = 63.5n + 2*period + 60n
let tkicked = 63.5n + 9*period + 60n
let tlast = 63.5n + 22*period + 60n
meas tran vc1 find vc at=$&tfirst
meas tran vc2 find vc at=$&tkicked
meas tran vc3 find vc at=$&tlast
let vocm_start_mv = vc1*1e3
let vocm_10clk_mv = vc2*1e3
let vocm_end_mv = vc3*1e3
print vocm_start_mv vocm_10clk_mv vocm_end_mv
.endc
.end
