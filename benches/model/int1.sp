First integrator in its phases, for the model parameters
.param slow=0
.param cr_over_cs=0.05
.param vbias1=0.6
.param vcmi_level=0.25
.param tscale={1 + 7*slow}
.param tsegment=60n
.param tup={2n*tscale}
.param tdown={tup + tsegment*tscale}
.param tstop={tdown + tsegment*tscale}
.param tedge=100p

* supplies, references and common modes
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
vrun run 0 {vdd}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 {vcm}
vx2p x2p 0 {vcm}
vx2n x2n 0 {vcm}
vrp vrefp 0 dc {vrefp} ac 0.5
vrn vrefn 0 dc {vrefn} ac 0.5 180

* phases held in p2 (integrating); the control section turns them to p1 (sampling) at the end
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0

* bit high, then low and high again: the largest DAC step each way
vbs bs 0 dc {vdd} pwl(0 {vdd} {tup} {vdd} {tup + tedge} 0 {tdown} 0 {tdown + tedge} {vdd})
vbsb bsb 0 dc 0 pwl(0 0 {tup} 0 {tup + tedge} {vdd} {tdown} {vdd} {tdown + tedge} 0)
vbz bz 0 0

* bias cell's levels at this corner and speed, from its own run
* The amplifier's bias diode is held at the bias cell's voltage, which gives it the bias cell's current.
vib1 ib1 0 {vbias1}
vvcmi vcmi 0 {vcmi_level}

xint1 avdd 0 dvdd inp inn vrefp vrefn vcmi vcm bs bsb bz x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db run en ib1 x1p x1n int1

* second integrator's Cs2: samples x1 in p2, bottom plates to VCM and top plates to its summing node in p1
xl2p x1p l2bp p2d p2db avdd 0 tgate wn=16u wp=16u ngn=8 ngp=8
xl2n x1n l2bn p2d p2db avdd 0 tgate wn=16u wp=16u ngn=8 ngp=8
xl2mp vcm l2bp p1d p1db avdd 0 tgate wn=16u wp=16u ngn=8 ngp=8
xl2mn vcm l2bn p1d p1db avdd 0 tgate wn=16u wp=16u ngn=8 ngp=8
xc2p l2tp l2bp cap_cmim w=4.03u l=4.03u m=4
xc2n l2tn l2bn cap_cmim w=4.03u l=4.03u m=4
xl2tp l2tp p2 vcmi 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl2tn l2tn p2 vcmi 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl2sp l2tp p1 vcmi 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl2sn l2tn p1 vcmi 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xwl2bp l2bp 0 cparasitic c=4f
xwl2bn l2bn 0 cparasitic c=4f
xwl2tp l2tp 0 cparasitic c=3f
xwl2tn l2tn 0 cparasitic c=3f

* adder's x1 branch: follows x1 in p1, at VCM in p2
xlap x1p lap p1d p1db avdd 0 tgate wn=8u wp=8u ngn=4 ngp=4
xlan x1n lan p1d p1db avdd 0 tgate wn=8u wp=8u ngn=4 ngp=4
xcap lat lap cap_cmim w=4.03u l=4.03u m=2
xcan lat lan cap_cmim w=4.03u l=4.03u m=2
xrap vcm lap p2d p2db avdd 0 tgate wn=8u wp=8u ngn=4 ngp=4
xran vcm lan p2d p2db avdd 0 tgate wn=8u wp=8u ngn=4 ngp=4
rlat lat vcm 1G

* The summing nodes and CMC float at DC in both phases. Each is driven through 1 GH from the level that
* closes the loop at DC (unity gain around vsw differentially, ideal in common mode), which is open at every
* frequency of the small-signal runs. The transient, which 1 GH stopped at its first steps, uses 1 MH, which
* moves a summing node by microvolts over a slow-mode run.
.param lhold=1G
vsw vsw 0 0
egp egp 0 vol='v(vcmi) + (v(vsw) - v(x1p) + v(x1n))/2'
egn egn 0 vol='v(vcmi) - (v(vsw) - v(x1p) + v(x1n))/2'
ecm ecm 0 vol='v(xint1.vbcm) + (v(x1p) + v(x1n))/2 - {vcm}'
lgp egp xint1.vgp {lhold}
lgn egn xint1.vgn {lhold}
lcm ecm xint1.cmc {lhold}

* start the operating point at the levels that the loop holds
.nodeset v(x1p)={vcm} v(x1n)={vcm} v(xint1.vgp)={vcmi_level} v(xint1.vgn)={vcmi_level}

* charge that the integrator keeps from this phase, in volts at its input: Cs1 and Cr plate voltages
ech charge 0 vol='v(xint1.topp) - v(xint1.botp) - v(xint1.topn) + v(xint1.botn)
+ + {cr_over_cs}*(v(xint1.rtopp) - v(xint1.rbotp) - v(xint1.rtopn) + v(xint1.rbotn))'

* the same on the second integrator's Cs2, which samples x1 with the first amplifier's noise
ecl load 0 vol='v(l2tp) - v(l2bp) - v(l2tn) + v(l2bn)'

.csparam tstop={tstop}
.csparam tmax={0.2n*tscale}
.csparam supply={vdd}

.control
set num_threads=1
* KLU breaks .noise, so every analysis here uses Sparse
option sparse

* integrating phase: gain, noise and swing
ac dec 5 100 100k
write ac.raw v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn) v(vrefp) v(vrefn)
noise v(charge) vrp dec 10 1k 100G 1
setplot previous
write noise_charge.raw
destroy all
noise v(load) vrp dec 10 1k 100G 1
setplot previous
write noise_load.raw
destroy all
dc vsw 0 1.2 0.01
write swing_up.raw v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn)
dc vsw 0 -1.2 -0.01
write swing_down.raw v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn)

* integrating phase: the largest step each way
alterparam lhold=1e6
reset
tran $&tmax $&tstop 0 $&tmax
write tran.raw v(x1p) v(x1n)

* sampling phase: noise on Cs1 and Cr
alter vp1 dc=$&supply
alter vp1b dc=0
alter vp1d dc=$&supply
alter vp1db dc=0
alter vp2 dc=0
alter vp2b dc=$&supply
alter vp2d dc=0
alter vp2db dc=$&supply
* The drawn amplifier's tail finds no sampling-phase operating point at the slow corner without a shunt
* on every node. 1 TOhm adds no noise that the band can see.
option rshunt=1e12
noise v(charge) vinp dec 10 1k 100G 1
setplot previous
write noise_sampling.raw
.endc
.end
