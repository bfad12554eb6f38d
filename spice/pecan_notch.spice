* pecan-notch modulator

.include int1.spice
.include int2.spice
.include quantizer.spice

.subckt pecan_notch AVDD AVSS DVDD DVSS INP INN VREFP VREFN VCM CLK EN SLOW RUN BS

* bias, common-mode levels and the speed switch
xbias AVDD AVSS EN SLOW IB1 IB2 VCMI VCMC bias

* current probes on the integrators' bias lines
vib1 IB1 IB1A 0
vib2 IB2 IB2A 0

* phases
xclk DVDD DVSS CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC clkgen

* loop filter; the middle DAC level is held off in the single-bit loop
xint1 AVDD AVSS DVDD INP INN VREFP VREFN VCMI VCM BS BSB DVSS X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN EN IB1A X1P X1N int1
xint2 AVDD AVSS DVDD DVSS X1P X1N VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB RUN EN IB2A X2P X2N int2

* adder, comparator and latch
xq AVDD AVSS DVDD DVSS INP INN X1P X1N X2P X2N VCM VCMC P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC BS BSB quantizer
.ends pecan_notch
