Clock generator phases and the DAC drive, for the settling windows

* supply and an 8 MHz clock, rising at 20 ns
vdd dvdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
rclk clksrc clk 50

xclk dvdd 0 clk dvdd p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen

* phase lines loaded as in the clock generator bench
cp1 p1 0 200f
cp1b p1b 0 200f
cp1d p1d 0 200f
cp1db p1db 0 200f
cp2 p2 0 200f
cp2b p2b 0 200f
cp2d p2d 0 200f
cp2db p2db 0 200f
ccmp clkc 0 20f

* first integrator's DAC drive for a low bit, loaded by its switch gates (SELN connects VREFN to BOTP)
vbsb bsb 0 {vdd}
xnseln selnb p2d bsb dvdd 0 sg13g2_nand2_1
xiseln seln selnb dvdd 0 sg13g2_inv_1
xgseln 0 seln 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgselnb dvdd selnb dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

.control
set num_threads=1
tran 10p 400n 0 0.1n
write phases.raw v(clk) v(clkc) v(p1) v(p1d) v(p2) v(p2d) v(seln)
.endc
.end
