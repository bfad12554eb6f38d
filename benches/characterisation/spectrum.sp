pecan-notch spectrum of a -6 dBFS sine, fast mode
.include ../../spice/pecan_notch.spice
.param slow=0
.param vin=0

* sine at -6 dBFS on bin 7 of 2048 clocks (27.3 kHz, near a fifth of the band)
.param nfft=2048
.param nskip=32
.param ain={0.5*(vrefp - vrefn)}
.param fin={7/(nfft*125n)}
vinp inps 0 sin({vcm} {ain/2} {fin})
rinp inps inp 100
cinp inp 0 1p
vinn inns 0 sin({vcm} {-ain/2} {fin})
rinn inns inn 100
cinn inn 0 1p

.include ../converting.inc
.param tstop={trun + (nskip + nfft + 4)*tclk}

.save v(clk) v(run) v(bs)
.tran {tclk/20} {tstop} 0 {tmax}

.control
set num_threads=1
set xtrtol=7
run
wrdata bits.txt v(clk) v(run) v(bs)
quit
.endc
.end
