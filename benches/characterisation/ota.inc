* First integrator's amplifier in an idealised integrator, 2 FS steps of alternating sign
.param slow=0
.param period=125n

* supplies and references
vdd avdd 0 {vdd}
ven en 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vcmi vcmi 0 0.25

* Bench stimulus standing in for the bias cell
ib ib 0 {10u/(1+7*slow)}

* non-overlapping clocks through 100 Ohm, p1 high at the start so that fewer nodes float
vp1 p1s 0 pulse({vdd} 0 61.5n 100p 100p 64.4n {period})
vp1b p1bs 0 pulse(0 {vdd} 61.5n 100p 100p 64.4n {period})
vp2 p2s 0 pulse(0 {vdd} 63.5n 100p 100p 60.4n {period})
vp2b p2bs 0 pulse({vdd} 0 63.5n 100p 100p 60.4n {period})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* Input and DAC levels swap every clock, so each integration is a 2 FS step of alternating sign
vup up 0 pulse({vrefp} {vrefn} 0.5n 100p 100p {period-0.2n} {2*period})
vun un 0 pulse({vrefn} {vrefp} 0.5n 100p 100p {period-0.2n} {2*period})
rinp up upr 100
rinn un unr 100
rdacp un dpr 100
rdacn up dnr 100

* INT1 OTA with its CMFB, refreshed in p1 and held in p2
x1 avdd 0 gp gn outp outn cmc vbcm ib en ota s=4
xcm avdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmtp cmbp cmtn cmbn cmfb s=4

* Cs1 with its top-plate and bottom-plate switches
xcsp tp bp cap_cmim w=4.03u l=4.03u m=20
xcsn tn bn cap_cmim w=4.03u l=4.03u m=20
xt1p tp vcmi p1 p1b avdd 0 tgate wn=4u wp=4u ngn=1 ngp=1
xt1n tn vcmi p1 p1b avdd 0 tgate wn=4u wp=4u ngn=1 ngp=1
xt2p tp gp p2 p2b avdd 0 tgate wn=4u wp=4u ngn=1 ngp=1
xt2n tn gn p2 p2b avdd 0 tgate wn=4u wp=4u ngn=1 ngp=1
xb1p bp upr p1 p1b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xb1n bn unr p1 p1b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xb2p bp dpr p2 p2b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xb2n bn dnr p2 p2b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1

* Ci1 feedback and Cr to VCM
xcip gp outn cap_cmim w=4.03u l=4.03u m=80
xcin gn outp cap_cmim w=4.03u l=4.03u m=80
xcrp gp rp cap_cmim w=4.03u l=4.03u m=1
xcrn gn rn cap_cmim w=4.03u l=4.03u m=1
xrsp rp vcm p2 p2b avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xrsn rn vcm p2 p2b avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1

* Cs2 of INT2 in p2 and the adder in p1
xl2p outp l2p p2 p2b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xl2n outn l2n p2 p2b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xc2p l2p l2tp cap_cmim w=4.03u l=4.03u m=4
xc2n l2n l2tn cap_cmim w=4.03u l=4.03u m=4
xl2tp l2tp vcmi p2 p2b avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xl2tn l2tn vcmi p2 p2b avdd 0 tgate wn=2u wp=2u ngn=1 ngp=1
xl1p outp l1p p1 p1b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xl1n outn l1n p1 p1b avdd 0 tgate wn=6u wp=6u ngn=1 ngp=1
xcap l1p vcm cap_cmim w=4.03u l=4.03u m=2
xcan l1n vcm cap_cmim w=4.03u l=4.03u m=2
xwp outp 0 cparasitic C=10f
xwn outn 0 cparasitic C=10f

* 1 TOhm gives the floating nodes a DC level and is open over the run
* The integrator closes through 1 TOhm and a level shift, so the operating point is not open loop
vshp outn shp {vcm-0.25}
vshn outp shn {vcm-0.25}
rgp shp gp 1T
rgn shn gn 1T
rcmc cmc vbcm 1T
rrp rp vcm 1T
rrn rn vcm 1T
rl2p l2p vcm 1T
rl2n l2n vcm 1T
rl2tp l2tp vcmi 1T
rl2tn l2tn vcmi 1T
