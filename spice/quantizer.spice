* Quantizer

.subckt quantizer AVDD AVSS DVDD DVSS INP INN X1P X1N X2P X2N VCM VCMC P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC BS
+ BSB

* Positive adder, 12.5, 50 and 200 fF
xcup topp bup cap_cmim w=2.83u l=2.83u m=1
xcx1p topp bx1p cap_cmim w=4.03u l=4.03u m=2
xcx2p topp bx2p cap_cmim w=4.03u l=4.03u m=8

* Negative adder
xcun topn bun cap_cmim w=2.83u l=2.83u m=1
xcx1n topn bx1n cap_cmim w=4.03u l=4.03u m=2
xcx2n topn bx2n cap_cmim w=4.03u l=4.03u m=8

* Connect bottom plates to u, x1 and x2 in p1
* Switches are scaled to their capacitor for a time constant under 1 ns at the slow corner,
* so only the 200 fF switch meets the 10 kOhm mid-rail rule.
xsup INP bup P1D P1DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xsx1p X1P bx1p P1D P1DB AVDD AVSS tgate wn=8u wp=8u ngn=4 ngp=4
xsx2p X2P bx2p P1D P1DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8
xsun INN bun P1D P1DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xsx1n X1N bx1n P1D P1DB AVDD AVSS tgate wn=8u wp=8u ngn=4 ngp=4
xsx2n X2N bx2n P1D P1DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8

* Return bottom plates to VCM in p2
xrup VCM bup P2D P2DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xrx1p VCM bx1p P2D P2DB AVDD AVSS tgate wn=8u wp=8u ngn=4 ngp=4
xrx2p VCM bx2p P2D P2DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8
xrun VCM bun P2D P2DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xrx1n VCM bx1n P2D P2DB AVDD AVSS tgate wn=8u wp=8u ngn=4 ngp=4
xrx2n VCM bx2n P2D P2DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8

* Reset top plates to VCMC in p2
* Only the PMOS conducts near 0.9 V, so the NMOS half is held off at minimum width.
xrtp VCMC topp AVSS P2B AVDD AVSS tgate wn=0.15u wp=2u ngn=1 ngp=1
xrtn VCMC topn AVSS P2B AVDD AVSS tgate wn=0.15u wp=2u ngn=1 ngp=1

* Wire loads
xwtp topp AVSS cparasitic c=5f
xwtn topn AVSS cparasitic c=5f
xwbup bup AVSS cparasitic c=2f
xwbun bun AVSS cparasitic c=2f
xwbx1p bx1p AVSS cparasitic c=2f
xwbx1n bx1n AVSS cparasitic c=2f
xwbx2p bx2p AVSS cparasitic c=3f
xwbx2n bx2n AVSS cparasitic c=3f

* Compare at the fall of p1
xcmp AVDD AVSS DVDD DVSS topp topn CLKC BS BSB comparator

.ends quantizer
