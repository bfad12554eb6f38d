* First integrator

.subckt int1 AVDD AVSS DVDD INP INN VREFP VREFN VCMI VCM BS BSB BZ X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN EN IB X1P X1N

* amplifier and common-mode feedback
xota AVDD AVSS VGP VGN X1P X1N CMC VBCM IB EN ota s=4
xcmfb AVDD AVSS X1P X1N VCM VBCM CMC P2 P2B P1 P1B CMTP CMBP CMTN CMBN cmfb s=4

* integrating capacitors, 80 units of 25 fF
xcip VGN X1P cap_cmim w=4.03u l=4.03u m=80  $ c1 = Cs1/Ci1 = 1/4, g = Cr/Ci1 = 1/80
xcin VGP X1N cap_cmim w=4.03u l=4.03u m=80

* sampling capacitors, 20 units
xcsp TOPP BOTP cap_cmim w=4.03u l=4.03u m=20  $ 0.5 pF: kT/C 73 dB below a -6 dBFS input
xcsn TOPN BOTN cap_cmim w=4.03u l=4.03u m=20

* input switches, bottom plate, delayed phase: 7 kOhm at the slow corner over 0.45 to 0.75 V
xsip INP BOTP P1D P1DB AVDD AVSS tgate wn=20u wp=20u ngn=10 ngp=10
xsin INN BOTN P1D P1DB AVDD AVSS tgate wn=20u wp=20u ngn=10 ngp=10

* top plates to VCMI in p1, to the summing nodes in p2
xmtp1 TOPP P1 VCMI AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ 1.2 kOhm at 0.25 V when cold, 0.6 ns on Cs1
xmtn1 TOPN P1 VCMI AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmtp2 TOPP P2 VGN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as the VCMI switch
xmtn2 TOPN P2 VGP AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* DAC drive: SELP in p2d with BS high, SELN with BS low, SELZ with BZ high instead of either
* The gates return to AVSS, because the drawn block's substrate joins the two grounds anyway.
xnp2v P2V P2DB BZ DVDD AVSS sg13g2_nor2_1  $ p2d unless the middle level is chosen
xnselp SELPB P2V BS DVDD AVSS sg13g2_nand2_1  $ minimum cells: each drives one DAC gate
xiselp SELP SELPB DVDD AVSS sg13g2_inv_1
xnseln SELNB P2V BSB DVDD AVSS sg13g2_nand2_1
xiseln SELN SELNB DVDD AVSS sg13g2_inv_1
xnselz SELZB P2D BZ DVDD AVSS sg13g2_nand2_1
xiselz SELZ SELZB DVDD AVSS sg13g2_inv_1

* DAC: BS high puts VREFP on the P plate and VREFN on the N plate, each about 1 kOhm at the slow corner
xmrpp BOTP SELPB VREFP AVDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1  $ 1 kOhm at 0.9 V when cold
xmrnn BOTN SELP VREFN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ 1.4 kOhm at 0.3 V when cold
xmrpn BOTP SELN VREFN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmrnp BOTN SELNB VREFP AVDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* middle level: the bottom plates shorted to each other, so the reference puts no differential charge on
* the summing nodes. It stays on the line through the outer levels with Cs1P and Cs1N mismatched: the outer
* levels give Cs1P*VREFP - Cs1N*VREFN and Cs1P*VREFN - Cs1N*VREFP, whose mean is (Cs1P - Cs1N)*VCM, and the
* short gives (Cs1P - Cs1N)*Vm, with Vm the capacitance-weighted mean of the sampled inputs. The two differ
* only by (Cs1P - Cs1N) times the input's common mode less VCM, a fixed charge, plus a term in the square of
* the mismatch.
xszb BOTP BOTN SELZ SELZB AVDD AVSS tgate wn=20u wp=20u ngn=10 ngp=10  $ as the input switch: 7 kOhm mid-rail when cold, 1.8 ns on the two Cs1 in series

* resonator: Cr samples x2 crosswise in p1 and returns to VCM in p2
* The 4u gates give 35 kOhm at the slow corner, a 0.9 ns time constant on 25 fF.
xcrp RTOPP RBOTP cap_cmim w=4.03u l=4.03u m=1  $ one unit: g = 1/80 of Ci1
xcrn RTOPN RBOTN cap_cmim w=4.03u l=4.03u m=1
xsrbp X2N RBOTP P1D P1DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xsrbn X2P RBOTN P1D P1DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xsrmp VCM RBOTP P2D P2DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xsrmn VCM RBOTN P2D P2DB AVDD AVSS tgate wn=4u wp=4u ngn=2 ngp=2
xmrtp1 RTOPP P1 VCMI AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ near minimum: 25 fF settles in well under 1 ns
xmrtn1 RTOPN P1 VCMI AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmrtp2 RTOPP P2 VGN AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmrtn2 RTOPN P2 VGP AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* clear: unless RUN and EN, hold the summing nodes at VCMI and short the outputs
* The amplifier is open-loop while clear, so the short is 7 kOhm at the slow corner to keep its offset
* current from leaving a differential charge on Ci1.
xnclr CLR RUN EN DVDD AVSS sg13g2_nand2_1
xiclr CLRB CLR DVDD AVSS sg13g2_inv_1
xmcgp VGP CLR VCMI AVSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ holds the summing node against the switched Cs1
xmcgn VGN CLR VCMI AVSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xscx X1P X1N CLR CLRB AVDD AVSS tgate wn=20u wp=20u ngn=10 ngp=10

.ends int1
