Quantizer decisions on DC inputs

.include spice/quantizer.spice

* Supplies, common modes and clock at 8 MHz
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 100
vcmcsrc vcmcsrc 0 0.9
rvcmc vcmcsrc vcmc 1k
ccmc vcmc 0 1p
vclk clksrc 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
rclk clksrc clk 50

* Half of u, x1 and x2 per side, stepped in p2 before each clock
vup uhalfp 0 pwl(
+ 0 0 130n 0 131n 0.05 255n 0.05 256n -0.05 380n -0.05
+ 381n -0.1 505n -0.1 506n 0.1 630n 0.1 631n -0.15 755n -0.15
+ 756n 0.15 880n 0.15 881n 0.025 1005n 0.025 1006n -0.025 1130n -0.025
+ 1131n -0.006 1255n -0.006 1256n 0.006 1380n 0.006 1381n 0.002 1505n 0.002
+ 1506n -0.002)
emirroru uhalfn 0 uhalfp 0 -1
vx1p x1halfp 0 pwl(
+ 0 0 130n 0 131n 0 255n 0 256n 0 380n 0
+ 381n 0.05 505n 0.05 506n -0.05 630n -0.05 631n 0 755n 0
+ 756n 0 880n 0 881n 0.025 1005n 0.025 1006n -0.01 1130n -0.01
+ 1131n 0.002 1255n 0.002 1256n -0.002 1380n -0.002 1381n 0.002 1505n 0.002
+ 1506n -0.002)
emirrorx1 x1halfn 0 x1halfp 0 -1
vx2p x2halfp 0 pwl(
+ 0 0 130n 0 131n 0 255n 0 256n 0 380n 0
+ 381n 0 505n 0 506n 0 630n 0 631n 0.015 755n 0.015
+ 756n -0.015 880n -0.015 881n -0.01 1005n -0.01 1006n 0.005 1130n 0.005
+ 1131n 0 1255n 0 1256n 0 1380n 0 1381n -0.001 1505n -0.001
+ 1506n 0.001)
emirrorx2 x2halfn 0 x2halfp 0 -1

einp inps vcm uhalfp 0 1
einn inns vcm uhalfn 0 1
ex1p x1ps vcm x1halfp 0 1
ex1n x1ns vcm x1halfn 0 1
ex2p x2ps vcm x2halfp 0 1
ex2n x2ns vcm x2halfn 0 1
rinp inps inp 200
rinn inns inn 200
rx1p x1ps x1p 200
rx1n x1ns x1n 200
rx2p x2ps x2p 200
rx2n x2ns x2n 200

xclk dvdd 0 clk dvdd p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen
xq avdd 0 dvdd 0 inp inn x1p x1n x2p x2n vcm vcmc p1 p1b p1d p1db p2 p2b p2d p2db clkc bs bsb quantizer

* Phase lines carry other blocks' switches too
cp1 p1 0 100f
cp1b p1b 0 100f
cp1d p1d 0 100f
cp1db p1db 0 100f
cp2 p2 0 100f
cp2b p2b 0 100f
cp2d p2d 0 100f
cp2db p2db 0 100f
cbs bs 0 10f
cbsb bsb 0 10f

.control
set num_threads=1
save avdd bs bsb clkc xq.topp xq.topn
echo running 12 clocks with DC inputs
tran 20p 1625n
meas tran supply find v(avdd) at=10n
let half = supply/2

* Check each decision in the p2 that follows it
* Expected bits: 1 where u + 4*x1 + 16*x2 is positive
compose expected values 1 0 1 0 1 0 0 1 1 0 0 1
let checked = 0
let wrong = 0
let k = 1
while k <= 12
  let tcheck = k*125n + 112.5n
  let bsnow = -1
  meas tran bsnow find v(bs) at=$&tcheck
  let expect = expected[k-1]
  if bsnow < 0
    echo clock $&k no value
    let wrong = wrong + 1
  else
    if ((expect > 0.5) and (bsnow < half)) or ((expect < 0.5) and (bsnow > half))
      echo clock $&k expected $&expect wrong
      let wrong = wrong + 1
    else
      echo clock $&k expected $&expect right
    end
  end
  let checked = checked + 1
  let k = k + 1
end
print checked wrong
.endc
.end
