Integrator loop stability
.param slow=0
.param kvp=0 kvn=0 kip=0 kin=0

* supplies and references
vdd avdd 0 {vdd}
ven en 0 {vdd}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vpb pb 0 {vdd}
vpbb pbb 0 0
vpa pa 0 0
vpab pab 0 {vdd}

* bias cell in the speed of the row, feeding both amplifiers and VCMI
vslow slowq 0 {slow*vdd}
xbias avdd 0 en slowq iba ibb vcmi vcmc bias

* Start the operating point near the running bias and go straight to gmin stepping. The self-biased core
* also has a zero-current solution, which a plain Newton start can land in. The start-up's supply node and,
* in fast mode, the switched legs' stack sit near AVDD held by leakage alone, which when cold is below gmin,
* and without a start there the slow MOS, fast passives corner fell back to a transient.
.nodeset v(xbias.ngate)=0.55 v(xbias.pgate)=0.45 v(xbias.start_supply)={vdd} v(xbias.fast_stack)={(1-slow)*vdd}
.options noopiter

* INT1 in p2 with Cs1 to VREFN, Cr to VCM and Cs2 of INT2 on the output
* Switches on mid-rail nodes are 6 um wide, near 10 kOhm at the slow corner
xa1 avdd 0 agp agn aop aon acmc avbcm iba en ota s=4
xacmf avdd 0 alp aln vcm avbcm acmc pa pab pb pbb atp1 abp1 atn1 abn1 cmfb s=4
xatp agp atp vdd_on 0 avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xatn agn atn vdd_on 0 avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xaop atp vcmi 0 vdd_on avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xaon atn vcmi 0 vdd_on avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xcsp atp abp cap_cmim w=4.03u l=4.03u m=20
xcsn atn abn cap_cmim w=4.03u l=4.03u m=20
xabp abp vrefn vdd_on 0 avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xabn abn vrefn vdd_on 0 avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xcrp atp arp cap_cmim w=4.03u l=4.03u m=1
xcrn atn arn cap_cmim w=4.03u l=4.03u m=1
xarp arp vcm vdd_on 0 avdd 0 tgate wn=1u wp=1u ngn=1 ngp=1
xarn arn vcm vdd_on 0 avdd 0 tgate wn=1u wp=1u ngn=1 ngp=1
xcip agp aln cap_cmim w=4.03u l=4.03u m=80
xcin agn alp cap_cmim w=4.03u l=4.03u m=80
xa2p alp a2p vdd_on 0 avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xa2n aln a2n vdd_on 0 avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xc2p a2p a2tp cap_cmim w=4.03u l=4.03u m=4
xc2n a2n a2tn cap_cmim w=4.03u l=4.03u m=4
xa2tp a2tp vcmi vdd_on 0 avdd 0 tgate wn=1u wp=1u ngn=1 ngp=1
xa2tn a2tn vcmi vdd_on 0 avdd 0 tgate wn=1u wp=1u ngn=1 ngp=1
xawp alp 0 cparasitic C=10f
xawn aln 0 cparasitic C=10f
von vdd_on 0 {vdd}

* INT1 loop break at the OTA outputs
vzap alp aop dc 0 ac {kvp}
vzan aln aon dc 0 ac {kvn}
izap 0 alp dc 0 ac {kip}
izan 0 aln dc 0 ac {kin}

* INT2 in p1 with Cs2 to VCM and the adder and Cr on the output
xb1 avdd 0 bgp bgn bop bon bcmc bvbcm ibb en ota s=1
xbcmf avdd 0 blp bln vcm bvbcm bcmc pa pab pb pbb btp1 bbp1 btn1 bbn1 cmfb s=1
xbtp bgp btp vdd_on 0 avdd 0 tgate wn=1u wp=1u ngn=1 ngp=1
xbtn bgn btn vdd_on 0 avdd 0 tgate wn=1u wp=1u ngn=1 ngp=1
xcs2p btp bbp cap_cmim w=4.03u l=4.03u m=4
xcs2n btn bbn cap_cmim w=4.03u l=4.03u m=4
xbbp bbp vcm vdd_on 0 avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xbbn bbn vcm vdd_on 0 avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xci2p bgp bln cap_cmim w=4.03u l=4.03u m=16
xci2n bgn blp cap_cmim w=4.03u l=4.03u m=16
xbap blp bap vdd_on 0 avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xban bln ban vdd_on 0 avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xcap bap vcm cap_cmim w=4.03u l=4.03u m=8
xcan ban vcm cap_cmim w=4.03u l=4.03u m=8
xbrp blp brp vdd_on 0 avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xbrn bln brn vdd_on 0 avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xcbrp brp vcm cap_cmim w=4.03u l=4.03u m=1
xcbrn brn vcm cap_cmim w=4.03u l=4.03u m=1
xbwp blp 0 cparasitic C=10f
xbwn bln 0 cparasitic C=10f

* INT2 loop break at the OTA outputs
vzbp blp bop dc 0 ac {kvp}
vzbn bln bon dc 0 ac {kvn}
izbp 0 blp dc 0 ac {kip}
izbn 0 bln dc 0 ac {kin}

* The inductors give the floating nodes the DC levels that the phases would set, and are open at every loop frequency
eadp adp 0 vol='0.25+v(aon)-{vcm}'
eadn adn 0 vol='0.25+v(aop)-{vcm}'
ladp adp agp 1G
ladn adn agn 1G
eacm acx 0 vol='v(avbcm)+(v(aop)+v(aon))/2-{vcm}'
lacm acx acmc 1G
ebdp bdp 0 vol='0.25+v(bon)-{vcm}'
ebdn bdn 0 vol='0.25+v(bop)-{vcm}'
lbdp bdp bgp 1G
lbdn bdn bgn 1G
ebcm bcx 0 vol='v(bvbcm)+(v(bop)+v(bon))/2-{vcm}'
lbcm bcx bcmc 1G

.control
set num_threads=1
op
let tail1_ua = @n.xa1.xmpt.nsg13_lv_pmos[ids]*1e6
let gm1_us = @n.xa1.xmp1.nsg13_lv_pmos[gm]*1e6
let branch1_ua = @n.xa1.xmpcp.nsg13_lv_pmos[ids]*1e6
let tail1_vsd_mv = (v(avdd)-v(xa1.tail))*1e3
let fold1_mv = v(xa1.fp)*1e3
let vocm1_mv = (v(aop)+v(aon))*500
let vicm1_mv = (v(agp)+v(agn))*500
let vocm2_mv = (v(bop)+v(bon))*500
let tail2_ua = @n.xb1.xmpt.nsg13_lv_pmos[ids]*1e6
print tail1_ua branch1_ua tail1_vsd_mv fold1_mv vocm1_mv vicm1_mv vocm2_mv tail2_ua gm1_us

* inject differentially, voltage then current
alterparam kvp=1
alterparam kvn=-1
reset
ac dec 20 1k 3G
set pdv = $curplot
alterparam kvp=0
alterparam kvn=0
alterparam kip=1
alterparam kin=-1
reset
ac dec 20 1k 3G
set pdi = $curplot

* inject in common mode, voltage then current
alterparam kvp=1
alterparam kvn=1
alterparam kip=0
alterparam kin=0
reset
ac dec 20 1k 3G
set pcv = $curplot
alterparam kvp=0
alterparam kvn=0
alterparam kip=1
alterparam kin=1
reset
ac dec 20 1k 3G
set pci = $curplot

* combine by Middlebrook, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tva = -({$pdv}.v(aop)-{$pdv}.v(aon))/({$pdv}.v(alp)-{$pdv}.v(aln))
let tia = ({$pdi}.i(vzap)-{$pdi}.i(vzan))/((1-{$pdi}.i(vzap))-(-1-{$pdi}.i(vzan)))
let t1 = (tva*tia-1)/(tva+tia+2)
let tvac = -({$pcv}.v(aop)+{$pcv}.v(aon))/({$pcv}.v(alp)+{$pcv}.v(aln))
let tiac = ({$pci}.i(vzap)+{$pci}.i(vzan))/((1-{$pci}.i(vzap))+(1-{$pci}.i(vzan)))
let t1c = (tvac*tiac-1)/(tvac+tiac+2)
let tvb = -({$pdv}.v(bop)-{$pdv}.v(bon))/({$pdv}.v(blp)-{$pdv}.v(bln))
let tib = ({$pdi}.i(vzbp)-{$pdi}.i(vzbn))/((1-{$pdi}.i(vzbp))-(-1-{$pdi}.i(vzbn)))
let t2 = (tvb*tib-1)/(tvb+tib+2)
let tvbc = -({$pcv}.v(bop)+{$pcv}.v(bon))/({$pcv}.v(blp)+{$pcv}.v(bln))
let tibc = ({$pci}.i(vzbp)+{$pci}.i(vzbn))/((1-{$pci}.i(vzbp))+(1-{$pci}.i(vzbn)))
let t2c = (tvbc*tibc-1)/(tvbc+tibc+2)
let m1 = mag(t1)
let p1 = cph(t1)*180/pi
let m1c = mag(t1c)
let p1c = cph(t1c)*180/pi
let m2 = mag(t2)
let p2 = cph(t2)*180/pi
let m2c = mag(t2c)
let p2c = cph(t2c)*180/pi

meas ac ugf1 when m1=1 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ugf1c when m1c=1 fall=1
meas ac ph1c find p1c at=ugf1c
meas ac ugf2 when m2=1 fall=1
meas ac ph2 find p2 at=ugf2
meas ac ugf2c when m2c=1 fall=1
meas ac ph2c find p2c at=ugf2c
meas ac g1 find m1 at=1k
meas ac g2 find m2 at=1k

let pm1_deg = 180+ph1
let pm1_cm_deg = 180+ph1c
let pm2_deg = 180+ph2
let pm2_cm_deg = 180+ph2c
let ugf1_mhz = ugf1/1e6
let ugf1_cm_mhz = ugf1c/1e6
let ugf2_mhz = ugf2/1e6
let ugf2_cm_mhz = ugf2c/1e6
let gain1_db = 20*log10(g1)
let gain2_db = 20*log10(g2)
print pm1_deg pm1_cm_deg pm2_deg pm2_cm_deg ugf1_mhz ugf1_cm_mhz ugf2_mhz ugf2_cm_mhz gain1_db gain2_db
.endc
.end
