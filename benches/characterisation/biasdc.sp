Bias cell currents, references, power-down and wake
.param slow=0
.param tclock={slow > 0.5 ? 1u : 125n}
.csparam tclock_value={tclock}

* supplies
vavdd avdd 0 {vdd}
vload load_supply 0 {vdd}

* enable: low, high from 2 us to 12 us, low again
ven en_source 0 dc {vdd} pulse(0 {vdd} 2u 80p 80p 10u 100u)
ren en_source en 200
vslow slow_source 0 {slow*vdd}
rslow slow_source slow 200

xdut avdd 0 en slow ib1 ib2 vcmi vcmc bias

* OTA bias pins: PMOS diodes to the supply
vib1 ib1_diode ib1 0
xload1 ib1_diode ib1_diode load_supply load_supply sg13_lv_pmos w=4u l=1u ng=1 m=1
vib2 ib2_diode ib2 0
xload2 ib2_diode ib2_diode load_supply load_supply sg13_lv_pmos w=1u l=1u ng=1 m=1

* switched-capacitor loads: top plates at the reference in phase 1, at vcm in phase 2
vphase phase 0 pulse(0 {vdd} 0 80p 80p {tclock/2-160p} {tclock})
vphase_b phase_b 0 pulse({vdd} 0 0 80p 80p {tclock/2-160p} {tclock})
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 200
xsample_i vcmi plate_i phase phase_b load_supply 0 tgate wn=2u wp=2u ngn=1 ngp=1
xshare_i plate_i vcm phase_b phase load_supply 0 tgate wn=2u wp=2u ngn=1 ngp=1
cplate_i plate_i 0 1p
xsample_c vcmc plate_c phase phase_b load_supply 0 tgate wn=2u wp=2u ngn=1 ngp=1
xshare_c plate_c vcm phase_b phase load_supply 0 tgate wn=2u wp=2u ngn=1 ngp=1
cplate_c plate_c 0 0.6p

.control
set num_threads=1
save i(vib1) i(vib2) i(vavdd) v(vcmi) v(vcmc) v(en)

* operating point with EN high
op
let ib1_op_ua = i(vib1)*1e6
let ib2_op_ua = i(vib2)*1e6
let vcmi_op = v(vcmi)
let vcmc_op = v(vcmc)
let avdd_op_ua = -i(vavdd)*1e6
print ib1_op_ua ib2_op_ua vcmi_op vcmc_op avdd_op_ua

* wake and power-down
tran 2n 16u
meas tran ib1_final avg i(vib1) from=11.5u to=12u
meas tran ib2_final avg i(vib2) from=11.5u to=12u
meas tran avdd_on avg i(vavdd) from=11u to=12u
meas tran avdd_pd avg i(vavdd) from=15u to=16u
meas tran avdd_pd_start avg i(vavdd) from=1u to=2u
let ib1_error = abs(i(vib1)/ib1_final - 1)
meas tran ib1_settled when ib1_error=0.02 cross=last from=2u to=12u

let ib1_ua = ib1_final*1e6
let ib2_ua = ib2_final*1e6
let avdd_on_ua = -avdd_on*1e6
let avdd_pd_ua = -avdd_pd*1e6
let avdd_pd_start_ua = -avdd_pd_start*1e6
let wake_ib1_us = (ib1_settled - 2u)*1e6
print ib1_ua ib2_ua avdd_on_ua avdd_pd_ua avdd_pd_start_ua wake_ib1_us

* sample the references at the end of each phase 1
linearize v(vcmi) v(vcmc)
let samples = floor(10u/tclock_value)
let sample_time = vector(samples)*tclock_value + 2u + tclock_value/2 - 100p
let sample_index = floor(sample_time/2n + 0.5)
let vcmi_sample = vector(samples)*0
let vcmc_sample = vector(samples)*0
let k = 0
while k < samples
  let vcmi_sample[k] = v(vcmi)[sample_index[k]]
  let vcmc_sample[k] = v(vcmc)[sample_index[k]]
  let k = k + 1
end

* final value: mean of the last microsecond of samples
let last = floor(1u/tclock_value)
let vcmi_final = mean(vcmi_sample[samples-last,samples-1])
let vcmc_final = mean(vcmc_sample[samples-last,samples-1])

* wake: the sample after the last one more than 5 mV off
let vcmi_wake = tclock_value/2
let vcmc_wake = tclock_value/2
let k = 0
while k < samples
  if abs(vcmi_sample[k] - vcmi_final) > 5m
    let vcmi_wake = sample_time[k] + tclock_value - 2u
  end
  if abs(vcmc_sample[k] - vcmc_final) > 5m
    let vcmc_wake = sample_time[k] + tclock_value - 2u
  end
  let k = k + 1
end

let vcmi = vcmi_final
let vcmc = vcmc_final
let vcmi_ripple_mv = (maximum(vcmi_sample[samples-last,samples-1]) - minimum(vcmi_sample[samples-last,samples-1]))*1e3
let wake_vcmi_us = vcmi_wake*1e6
let wake_vcmc_us = vcmc_wake*1e6
print vcmi vcmc vcmi_ripple_mv wake_vcmi_us wake_vcmc_us
.endc
.end
