OTA power-down current and wake-up from its bias current
.param slow=0
.param twake=3.2u

* supply, and EN and IB starting together at twake
* The ideal current source stands in for the bias cell, so this is the amplifier's own wake-up.
vdd avdd 0 {vdd}
ven en 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd})
ib ib 0 pwl(0 0 {twake} 0 {twake + 100p} {10u/(1 + 7*slow)})
xota avdd 0 in in outp outn vbcm vbcm ib en ota s=4
vin in 0 0.25
clp outp 0 1p
cln outn 0 1p
rp outp 0 1T
rn outn 0 1T

.csparam twake={twake}
.save i(vdd)
.tran 0.1n {twake + 1u}

.control
set num_threads=1
run
let iota = -i(vdd)

* measure power-down current, then the current's settling to 2%
let tpd = twake - 1.2u
let tfin = twake + 0.9u
let tstop = twake + 1u
meas tran ipd avg iota from=$&tpd to=$&twake
meas tran ifin avg iota from=$&tfin to=$&tstop
let err = abs(iota - ifin)/ifin
meas tran tsettled when err=0.02 cross=last from=$&twake to=$&tstop
let pd_ua = ipd*1e6
let iota_ua = ifin*1e6
let wake_ns = (tsettled - twake)*1e9
print pd_ua iota_ua wake_ns
.endc
.end
