Switch on-resistance against node voltage

* Supplies and gate drive
vdd vdd 0 {vdd}
vg g 0 {vdd}
vgb gb 0 0

* Sweep the common node and hold 1 mV across each switch
vnode a 0 {vcm}

* Input sampling tgate
vin bin a 1m
xin a bin g gb vdd 0 tgate wn=20u wp=20u ngn=10 ngp=10

* Smaller and larger tgates
vw4 bw4 a 1m
xw4 a bw4 g gb vdd 0 tgate wn=4u wp=4u ngn=2 ngp=2
vw8 bw8 a 1m
xw8 a bw8 g gb vdd 0 tgate wn=8u wp=8u ngn=4 ngp=4
vw16 bw16 a 1m
xw16 a bw16 g gb vdd 0 tgate wn=16u wp=16u ngn=8 ngp=8
vw24 bw24 a 1m
xw24 a bw24 g gb vdd 0 tgate wn=24u wp=24u ngn=12 ngp=12

* Single devices, the other half held off at minimum width
vrefn brefn a 1m
xrefn a brefn g vdd vdd 0 tgate wn=2u wp=0.15u ngn=1 ngp=1
vrefp brefp a 1m
xrefp a brefp 0 gb vdd 0 tgate wn=0.15u wp=4u ngn=1 ngp=1
vtop btop a 1m
xtop a btop g vdd vdd 0 tgate wn=1u wp=0.15u ngn=1 ngp=1
vreset breset a 1m
xreset a breset 0 gb vdd 0 tgate wn=0.15u wp=2u ngn=1 ngp=1

.control
set num_threads=1

* Read single devices at their own node
echo sweeping single devices from 0.2 to 0.9 V
dc vnode 0.2 0.9 0.01
let refn_kohm = 1u/abs(i(vrefn))
let refp_kohm = 1u/abs(i(vrefp))
let top_kohm = 1u/abs(i(vtop))
let reset_kohm = 1u/abs(i(vreset))
meas dc ron_refn_kohm find refn_kohm at=0.3
meas dc ron_refp_kohm find refp_kohm at=0.9
meas dc ron_top_kohm find top_kohm at=0.25
meas dc ron_reset_kohm find reset_kohm at=0.9

* Take the mid-rail and full-range maxima of each tgate
echo sweeping tgates from 0.3 to 0.9 V
dc vnode 0.3 0.9 0.01
let input_kohm = 1u/abs(i(vin))
let w4_kohm = 1u/abs(i(vw4))
let w8_kohm = 1u/abs(i(vw8))
let w16_kohm = 1u/abs(i(vw16))
let w24_kohm = 1u/abs(i(vw24))
meas dc ron_max_kohm max input_kohm from=0.45 to=0.75
meas dc ron_wide_kohm max input_kohm from=0.3 to=0.9
meas dc ron_max_w4_kohm max w4_kohm from=0.45 to=0.75
meas dc ron_wide_w4_kohm max w4_kohm from=0.3 to=0.9
meas dc ron_max_w8_kohm max w8_kohm from=0.45 to=0.75
meas dc ron_wide_w8_kohm max w8_kohm from=0.3 to=0.9
meas dc ron_max_w16_kohm max w16_kohm from=0.45 to=0.75
meas dc ron_wide_w16_kohm max w16_kohm from=0.3 to=0.9
meas dc ron_max_w24_kohm max w24_kohm from=0.45 to=0.75
meas dc ron_wide_w24_kohm max w24_kohm from=0.3 to=0.9

* Tabulate the input tgate
echo input tgate wn = wp = 20u, on-resistance in kOhm against node voltage
print input_kohm
.endc
.end
