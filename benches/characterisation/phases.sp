Clock generator phases and gaps

* Supply and clock source
vdd dvdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
rclk clksrc clk 50

xclk dvdd 0 clk dvdd p1 p1b p1d p1db p2 p2b p2d p2db clkc clkgen

* Switch gate loads
cp1 p1 0 200f
cp1b p1b 0 200f
cp1d p1d 0 200f
cp1db p1db 0 200f
cp2 p2 0 200f
cp2b p2b 0 200f
cp2d p2d 0 200f
cp2db p2db 0 200f
ccmp clkc 0 20f

.control
set num_threads=1
save dvdd clk p1 p1b p1d p1db p2 p2b p2d p2db clkc
echo running four clocks at 8 MHz
tran 5p 520n
meas tran supply find v(dvdd) at=10n
let half = supply/2

* Reference CLK edges in the third clock, source edges at 270 ns and 332.5 ns
meas tran tclk_rise when v(clk)=half rise=1 td=269n
meas tran tclk_fall when v(clk)=half fall=1 td=331n

* Phase edges after those CLK edges
meas tran tp1_rise when v(p1)=half rise=1 td=269n
meas tran tp1d_rise when v(p1d)=half rise=1 td=269n
meas tran tp1b_fall when v(p1b)=half fall=1 td=269n
meas tran tp1db_fall when v(p1db)=half fall=1 td=269n
meas tran tp2_fall when v(p2)=half fall=1 td=269n
meas tran tp2d_fall when v(p2d)=half fall=1 td=269n
meas tran tp2b_rise when v(p2b)=half rise=1 td=269n
meas tran tp2db_rise when v(p2db)=half rise=1 td=269n
meas tran tclkc_fall when v(clkc)=half fall=1 td=269n
meas tran tp1_fall when v(p1)=half fall=1 td=331n
meas tran tp1d_fall when v(p1d)=half fall=1 td=331n
meas tran tp1b_rise when v(p1b)=half rise=1 td=331n
meas tran tp1db_rise when v(p1db)=half rise=1 td=331n
meas tran tp2_rise when v(p2)=half rise=1 td=331n
meas tran tp2d_rise when v(p2d)=half rise=1 td=331n
meas tran tp2b_fall when v(p2b)=half fall=1 td=331n
meas tran tp2db_fall when v(p2db)=half fall=1 td=331n
meas tran tclkc_rise when v(clkc)=half rise=1 td=331n

* Report delays from CLK
let delay_p1_rise_ns = (tp1_rise - tclk_rise)/1n
let delay_p1_fall_ns = (tp1_fall - tclk_fall)/1n
let delay_p1d_rise_ns = (tp1d_rise - tclk_rise)/1n
let delay_p1d_fall_ns = (tp1d_fall - tclk_fall)/1n
let delay_p2_rise_ns = (tp2_rise - tclk_fall)/1n
let delay_p2_fall_ns = (tp2_fall - tclk_rise)/1n
let delay_p2d_rise_ns = (tp2d_rise - tclk_fall)/1n
let delay_p2d_fall_ns = (tp2d_fall - tclk_rise)/1n
let delay_clkc_rise_ns = (tclkc_rise - tclk_fall)/1n
let delay_clkc_fall_ns = (tclkc_fall - tclk_rise)/1n
print delay_p1_rise_ns delay_p1_fall_ns delay_p1d_rise_ns delay_p1d_fall_ns
print delay_p2_rise_ns delay_p2_fall_ns delay_p2d_rise_ns delay_p2d_fall_ns
print delay_clkc_rise_ns delay_clkc_fall_ns

* Report gaps on both polarities
let gap_p1d_p2_ns = (tp2_rise - tp1d_fall)/1n
let gap_p2d_p1_ns = (tp1_rise - tp2d_fall)/1n
let gap_p1db_p2b_ns = (tp2b_fall - tp1db_rise)/1n
let gap_p2db_p1b_ns = (tp1b_fall - tp2db_rise)/1n
print gap_p1d_p2_ns gap_p2d_p1_ns gap_p1db_p2b_ns gap_p2db_p1b_ns

* Report the p2 settling window
let lead_ns = max(gap_p1d_p2_ns, gap_p1db_p2b_ns)
let trail_ns = max(gap_p2d_p1_ns, gap_p2db_p1b_ns)
let late_ns = max(delay_p2d_rise_ns, (tp2db_fall - tclk_fall)/1n) - delay_p2_rise_ns
let window_ns = 62.5 - lead_ns - late_ns - trail_ns
print window_ns
.endc
.end
