* Second integrator

.subckt int2 AVDD AVSS DVDD DVSS X1P X1N VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB RUN EN IB X2P X2N

* amplifier and common-mode feedback, a quarter of the first
xota AVDD AVSS VGP VGN X2P X2N CMC VBCM IB EN ota s=1
xcmfb AVDD AVSS X2P X2N VCM VBCM CMC P1 P1B P2 P2B CMTP CMBP CMTN CMBN cmfb s=1

* integrating capacitors, 16 units of 25 fF
xcip VGN X2P cap_cmim w=4.03u l=4.03u m=16  $ c2 = Cs2/Ci2 = 1/4
xcin VGP X2N cap_cmim w=4.03u l=4.03u m=16

* sampling capacitors, 4 units
* Cs2 samples x1 in p2 while the first integrator settles, so this integrator does not delay.
xcsp TOPP BOTP cap_cmim w=4.03u l=4.03u m=4  $ 0.1 pF: its kT/C is shaped by the first integrator
xcsn TOPN BOTN cap_cmim w=4.03u l=4.03u m=4

* bottom plates follow x1 in p2 and return to VCM in p1, 9 kOhm at the slow corner
xsxp X1P BOTP P2D P2DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8
xsxn X1N BOTN P2D P2DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8
xsmp VCM BOTP P1D P1DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8
xsmn VCM BOTN P1D P1DB AVDD AVSS tgate wn=16u wp=16u ngn=8 ngp=8

* top plates to VCMI in p2, to the summing nodes in p1
xmtp2 TOPP P2 VCMI AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ 4.7 kOhm at 0.25 V when cold, 0.5 ns on Cs2
xmtn2 TOPN P2 VCMI AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmtp1 TOPP P1 VGN AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ as the VCMI switch
xmtn1 TOPN P1 VGP AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* clear: unless RUN and EN, hold the summing nodes at VCMI and short the outputs
xnclr CLR RUN EN DVDD DVSS sg13g2_nand2_1
xiclr CLRB CLR DVDD DVSS sg13g2_inv_1
xmcgp VGP CLR VCMI AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ a quarter of the first integrator's clamp
xmcgn VGN CLR VCMI AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xscx X2P X2N CLR CLRB AVDD AVSS tgate wn=8u wp=8u ngn=4 ngp=4

* estimated wire loads, with those of the amplifier's and CMFB's ports
* The shared cells carry none, because the drawn first integrator takes its own from extraction. The
* estimates on their inner nets (2 to 3 fF each) are not reachable from here and are left out.
xwgp VGP AVSS cparasitic c=6f
xwgn VGN AVSS cparasitic c=6f
xwxp X2P AVSS cparasitic c=20f
xwxn X2N AVSS cparasitic c=20f
xwtp TOPP AVSS cparasitic c=3f
xwtn TOPN AVSS cparasitic c=3f
xwbp BOTP AVSS cparasitic c=4f
xwbn BOTN AVSS cparasitic c=4f
xwcm CMC AVSS cparasitic c=5f
xwvb VBCM AVSS cparasitic c=2f
xwib IB AVSS cparasitic c=3f
.ends int2
