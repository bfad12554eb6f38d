pecan-notch first integrator DAC levels
.param vin=0
.param vx2=0

* fast mode; RUN after the bias has settled, levels +1, 0, -1, 0 from clock 24
.param tclk=125n
.param ten={tclk}
.param nrun=20
.param trun={ten + nrun*tclk + 0.2n}
.param tcut=1
.param nfirst=24
.param tstop={(nfirst + 17)*tclk}
.include integrator1.inc

* BS high in clocks 0 mod 4, BZ high in odd clocks; each changes in mid-p1, so the DAC sees one level a phase
vbs bss 0 pulse(0 {vdd} {tclk/4} 100p 100p {tclk - 100p} {4*tclk})
rbs bss bs 50
vbsb bsbs 0 pulse({vdd} 0 {tclk/4} 100p 100p {tclk - 100p} {4*tclk})
rbsb bsbs bsb 50
vbz bzs 0 pulse(0 {vdd} {tclk + tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rbz bzs bz 50

.csparam tclk={tclk}
.csparam nfirst={nfirst}
.save v(x1p) v(x1n)
.tran 1n {tstop} 0 4n

* step of x1 over each clock, from the end of one p1 to the end of the next, averaged by level
.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)
let sums = vector(3)*0
let pattern = 0
while pattern < 4
  let level = 0
  while level < 4
    let ta = (nfirst + 4*pattern + level)*tclk + tclk/2 - 3n
    let tb = ta + tclk
    meas tran xa find x1 at=$&ta
    meas tran xb find x1 at=$&tb
    if level = 0
      let sums[0] = sums[0] + (xb - xa)
    end
    if level = 2
      let sums[2] = sums[2] + (xb - xa)
    end
    if level = 1 | level = 3
      let sums[1] = sums[1] + (xb - xa)/2
    end
    let level = level + 1
  end
  let pattern = pattern + 1
end

* differential charge of each level as the step that it gives x1 on Ci1, and the middle level's distance
* from the line through the outer two, over half their span
let plus_mv = sums[0]/4*1e3
let zero_mv = sums[1]/4*1e3
let minus_mv = sums[2]/4*1e3
let middle_ppm = (zero_mv - (plus_mv + minus_mv)/2)/((plus_mv - minus_mv)/2)*1e6
print plus_mv zero_mv minus_mv middle_ppm
quit
.endc
.end
