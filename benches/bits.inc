* Single-bit DAC pattern for the first integrator

* bit alternating each clock when alt = 1, else held at -FS; changed in mid-p1, so the DAC sees one level a phase
vbs bss 0 pulse(0 {alt*vdd} {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rbs bss bs 50
vbsb bsbs 0 pulse({vdd} {(1 - alt)*vdd} {tclk/4} 100p 100p {tclk - 100p} {2*tclk})
rbsb bsbs bsb 50

* middle DAC level off
vbz bzs 0 0
rbz bzs bz 50
