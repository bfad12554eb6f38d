pecan-notch analog supply power while converting
.include ../spice/pecan_notch.spice
.param slow=0
.param vin={0.3*(vrefp - vrefn)}
.include dcinput.inc
.include converting.inc
.param tfrom={trun + 8*tclk}
.param tto={tfrom + 32*tclk}

.save i(vavdd) i(vdvdd) i(vrp) i(vrn) v(avdd) v(dvdd) v(bs)
.tran {tclk/20} {tto} 0 {tmax}

* mean power over 32 clocks of conversion
.meas tran iavdd avg i(vavdd) from={tfrom} to={tto}
.meas tran idvdd avg i(vdvdd) from={tfrom} to={tto}
.meas tran vavdd avg v(avdd) from={tfrom} to={tto}
.meas tran vdvdd avg v(dvdd) from={tfrom} to={tto}
.meas tran avdd_ua param='-iavdd*1e6'
.meas tran dvdd_ua param='-idvdd*1e6'
.meas tran analog_mw param='-(iavdd*vavdd + idvdd*vdvdd)*1e3'

* mean reference currents, out of VREFP and into VREFN, which the supply rows leave out
.meas tran irefp avg i(vrp) from={tfrom} to={tto}
.meas tran irefn avg i(vrn) from={tfrom} to={tto}
.meas tran vrefp_ua param='-irefp*1e6'
.meas tran vrefn_ua param='irefn*1e6'

.control
set num_threads=1
set xtrtol=7
run
quit
.endc
.end
