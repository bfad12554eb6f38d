Bias start-up from zero current

* case 0: supply ramp from zero with EN tied to it; case 1: supply up, clamped in power-down, then EN
.param case=0
.param tenable={case==0 ? 0 : 2u}
vsupply supply 0 pwl(0 {case*vdd} 1u {vdd})
rsupply supply avdd 2
venable enable 0 pwl(0 0 1u {(1 - case)*vdd} {tenable + 1.01u} {(1 - case)*vdd} {tenable + 1.02u} {vdd})
ren enable en 10k
rslow slow 0 10k

xdut avdd 0 en slow ib1 ib2 vcmi vcmc bias

* OTA bias pins: PMOS diodes to AVDD
vib1 ib1_diode ib1 0
xload1 ib1_diode ib1_diode avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=1
vib2 ib2_diode ib2 0
xload2 ib2_diode ib2_diode avdd avdd sg13_lv_pmos w=1u l=1u ng=1 m=1

.csparam tenable={case==0 ? 0 : tenable + 1.01u}

.control
set num_threads=1
save i(vib1) i(vib2) v(avdd)
let case = 0
while case < 2
  if case > 0
    alterparam case=1
    reset
    tran 2n 10u
  else
    tran 2n 10u uic
  end
  meas tran ib1_final avg i(vib1) from=9u to=10u
  meas tran ib2_final avg i(vib2) from=9u to=10u

  * a core that never started prints no time, so the row fails as unmeasured
  if ib1_final < 1e-7
    echo "startup: IB1 never started"
  else
    let ib1_error = abs(i(vib1)/ib1_final - 1)
    meas tran ib1_settled when ib1_error=0.02 cross=last
    let t_us = (ib1_settled - tenable)*1e6
    let ib1_ua = ib1_final*1e6
    let ib2_ua = ib2_final*1e6
    print t_us ib1_ua ib2_ua
  end
  let case = case + 1
end
.endc
.end
