Comparator decision time against input

* Supplies and common mode at the adder reset level
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcmc cm 0 0.9

* Half the differential input on each side, a PWL step per clock
* The first clock at -100 mV presets the latch, so the next decision toggles it
vstep sp cm pwl(
+ 0 0 105n 0 106n -50m 230n -50m
+ 231n 0.05m 355n 0.05m 356n -0.05m 480n -0.05m
+ 481n 0.15m 605n 0.15m 606n -0.15m 730n -0.15m
+ 731n 0.5m 855n 0.5m 856n -0.5m 980n -0.5m
+ 981n 1.5m 1105n 1.5m 1106n -1.5m 1230n -1.5m
+ 1231n 5m 1355n 5m 1356n -5m 1480n -5m
+ 1481n 15m 1605n 15m 1606n -15m 1730n -15m
+ 1731n 50m 1855n 50m 1856n -50m)
voffset op sp dc 0
emirror sn cm op cm -1

* Adder output impedance: switch resistance and top-plate capacitance
rinp op inp 10k
cinp inp 0 260f
rinn sn inn 10k
cinn inn 0 260f

* Comparator clock, high evaluates, first edge at 20 ns
vclk clksrc 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
rclk clksrc clkc 50

xcmp avdd 0 dvdd 0 inp inn clkc q qb comparator

* Latch load: DAC drivers
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save avdd clkc inp inn q qb
echo running 14 decisions from 0.1 mV to 100 mV, alternating in sign
tran 10p 1955n
meas tran supply find v(avdd) at=10n
let half = supply/2
let vdiff = v(inp) - v(inn)
let vcommon = (v(inp) + v(inn))/2

* Time each decision and check its sign
compose magnitudes values 0.1 0.3 1 3 10 30 100
let times = vector(14)
let wrong = 0
let k = 1
echo input_mv decision_ns
while k <= 14
  let tfrom = (k + 1)*125n + 15n
  let tedge = 1
  let tq = 1
  let tqb = 1
  let qend = -1
  meas tran tedge when v(clkc)=half rise=1 td=$&tfrom
  meas tran tq when v(q)=half cross=1 td=$&tedge
  meas tran tqb when v(qb)=half cross=1 td=$&tedge
  let tend = tedge + 50n
  meas tran qend find v(q) at=$&tend
  let tfirst = min(tq, tqb)
  let dmv = magnitudes[(k - 1 - (k - 1)%2)/2]
  if (k%2) = 0
    let dmv = -dmv
  end
  if tfirst > tedge + 20n
    echo $&dmv no decision
    let wrong = wrong + 1
  else
    let times[k-1] = (tfirst - tedge)/1n
    let tns = times[k-1]
    echo $&dmv $&tns
    if (dmv > 0) and (qend < half)
      let wrong = wrong + 1
    end
    if (dmv < 0) and (qend > half)
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
print wrong
if wrong = 0
  let t_1mv_ns = max(times[4], times[5])
  let t_100uv_ns = max(times[0], times[1])
  let t_100mv_ns = max(times[12], times[13])
  print t_1mv_ns t_100uv_ns t_100mv_ns
end

* Measure kickback on the +1 mV clock
meas tran vd_before find vdiff at=769n
meas tran vd_low min vdiff from=770n to=780n
meas tran vd_high max vdiff from=770n to=780n
meas tran vc_before find vcommon at=769n
meas tran vc_low min vcommon from=770n to=780n
let kick_diff_mv = max(abs(vd_low - vd_before), abs(vd_high - vd_before))/1m
let kick_cm_mv = abs(vc_low - vc_before)/1m
print kick_diff_mv kick_cm_mv

* Bisect for the input that balances the comparator
* Carry the bounds in shell variables, as each tran opens a new plot
echo bisecting for the offset
set lowv = -100m
set highv = 100m
repeat 16
  let mid = ($lowv + $highv)/2
  let half_mid = mid/2
  alter voffset dc = $&half_mid
  tran 10p 50n
  meas tran supply_now find v(avdd) at=10n
  meas tran qset find v(q) at=45n
  let mid = ($lowv + $highv)/2
  if qset > supply_now/2
    set highv = "$&mid"
  else
    set lowv = "$&mid"
  end
end
let offset_mv = ($lowv + $highv)/2/1m
print offset_mv
.endc
.end
