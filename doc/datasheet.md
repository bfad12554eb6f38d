# pecan-notch datasheet

pecan-notch is the general-purpose ADC of a low-power microcontroller on IHP SG13G2. A 1.2 V fully
differential switched-capacitor second-order delta-sigma modulator with a single-bit quantizer converts the
input at 32 times the band edge, and a sinc3 decimate-by-32 filter turns its bitstream into 17-bit words. A
local resonator around the two integrators places the noise transfer function's zeros at fBW/sqrt(3) rather
than at DC. The ADC has two speeds with the same capacitors, powers down to leakage, and wakes within a few
microseconds, so firmware can run it in bursts.

| mode | SLOW | clock | band | output words | wake-up count |
|---|---|---|---|---|---|
| fast | 0 | 8 MHz | 125 kHz | 250 kS/s | 40 clocks |
| slow | 1 | 1 MHz | 15.6 kHz | 31.25 kS/s | 20 clocks |

```
INP/INN ---+--> [Cs1 + DAC] --> INT1 --x1--> [Cs2] --> INT2 --x2--+
           |        ^   ^---------- [Cr, -g*x2] ------------------+
           |        |                                             |
           +--------|----> [adder u + 4*x1 + 16*x2] <--- x1, x2 --+
                    |                 |
                    +--- BS <-- latch <-- StrongARM (fires at the fall of CLK)
                                      |
CLK, EN, SLOW ----------------> logic: reset synchroniser, SLOW latch, wake counter,
                                bit register, sinc3/32 --> DATA, VALID, STROBE
                                      |
                                      +--> RUN, SLOWQ --> integrators, bias
```

## Ports

| port | direction | supply | description |
|---|---|---|---|
| AVDD, AVSS | supply | | Analog supply, 1.08 to 1.32 V: bias, amplifiers, CMFB, comparator |
| DVDD, DVSS | supply | | Digital supply at the same level: clock generator, latch, DAC drive, logic. The logic is always powered |
| INP, INN | input | AVDD | Differential input around VCM. Full scale (FS) is +/-(VREFP - VREFN), +/-0.6 V differential |
| VREFP, VREFN | input | AVDD | Reference, 0.9 V and 0.3 V, from the chip's reference buffer |
| VCM | input | AVDD | Reference mid-point, 0.6 V, the input and output common mode |
| CLK | input | DVDD | Sampling clock, 8 MHz (fast) or 1 MHz (slow), 50% duty. Hold it low while EN is low |
| EN | input | DVDD | Enable. Low powers the analog blocks down, clears both integrators and resets every flop of the logic |
| SLOW | input | DVDD | Speed, taken at EN's rise. 1 selects slow mode |
| DATA[16:0] | output | DVDD | Decimated word, two's complement, +32768 at +FS and -32768 at -FS |
| STROBE | output | DVDD | High for one clock with each new word |
| VALID | output | DVDD | High from the third word after each wake-up until EN falls |
| RUN | output | DVDD | High once the wake-up count has run out and the integrators convert |
| BS | output | DVDD | The modulator's bitstream, for test. 1 means that the loop's sum was positive |

## Timing

Every logic output changes just after a rising edge of CLK. Read DATA and VALID at the rising edge of CLK
while STROBE is high.

| event | when |
|---|---|
| reset released | at the second rising edge of CLK after EN rises |
| RUN rises | 40 clocks (fast) or 20 clocks (slow) after the release, 42 or 22 rising edges after EN |
| BS changes | 0.17 ns (fast corner) to 1.6 ns (slow corner, small inputs) after CLK falls, and holds until the next fall. The logic registers it at the rising edge |
| first word (STROBE) | 32 clocks after RUN, then every 32 clocks |
| VALID rises | with the third word, 96 clocks after RUN (12.0 us fast, 96 us slow) |
| EN falls | RUN, VALID, STROBE and DATA clear at once, without a clock |

The first two words are not settled, because the sinc3 filter spans three words. A word never mixes bits of
two wake-ups, because EN low clears the filter and the filter stays clear until RUN.

## Operation

Raise EN with the clock running or starting within a clock. The bias starts at once, since its start-up
circuit senses the zero-current state rather than an edge, and the integrators stay cleared with their
outputs shorted until RUN. Take words once VALID is high.

A change of speed is a power-down and a wake-up: drop EN, stop the clock, change SLOW and the clock
frequency, then raise EN. While EN is low the logic passes SLOW straight to the bias, and a latch closed by
EN's rise holds it from then on, so the bias starts in the new speed at EN's rise and a change of SLOW while
EN is high does nothing until the next wake-up. SLOW must be settled before EN rises.

To power down, drop EN and hold CLK low. While EN is low the clock generator holds the comparator in its
reset phase, so every node that a gate reads stays driven and both supplies of the analog top draw leakage
only. After 100 ms asleep it draws 0.012 uA from AVDD and 0.0065 uA from DVDD at tt, and 0.39 uA and
0.24 uA at the fast corner (hot), whether it entered power-down from converting or was powered up with EN
low (pd and pd_powerup benches in the CI run of commit f426ef1, transistors with INT1 extracted). The
logic holds its reset state.

In a clock the first integrator samples the input on Cs1 while CLK is high, and the comparator decides at the
fall of CLK. While CLK is low the bottom plates of Cs1 go to VREFP or VREFN by the decision. The reference
therefore supplies charge every clock, and its buffer must settle each step within the low half of the clock.

## Integration

### Analog top and logic

The analog blocks are the subcircuit `pecan_notch` in `spice/pecan_notch.spice`, and the logic is the
module `pecan_notch_logic` in `rtl/`. You join them as follows. Every other port of either side is a port
of the ADC.

| analog port (`pecan_notch`) | logic port (`pecan_notch_logic`) | ADC port |
|---|---|---|
| CLK | CLK | CLK |
| EN | EN | EN |
| SLOW (the bias's speed) | SLOWQ | |
| | SLOW | SLOW |
| RUN | RUN | RUN |
| BS | BS | BS |
| | DATA[16:0], STROBE, VALID | DATA[16:0], STROBE, VALID |

The first integrator also has a port BZ, which selects a middle DAC level (its sampling capacitors' bottom
plates shorted to each other in the low phase). `pecan_notch` ties it to DVSS, so the loop is single-bit.

### Input

Each input sees the 0.5 pF sampling capacitor Cs1 switched at the clock. Its bottom plate goes from the
reference to the input while CLK is high, so the input supplies Cs1 times that difference every clock. As a
resistor to the reference level this is 1/(fs Cs1) on each input.

| mode | clock | equivalent resistance, each input |
|---|---|---|
| fast | 8 MHz | 250 kOhm |
| slow | 1 MHz | 2 MOhm |

The benches drive each input through 100 Ohm with 1 pF to ground. By calculation from Cs1 and the input
switch's 7 kOhm at the slow corner (runs/ron_slow.txt), a source resistance up to about 10 kOhm with no
capacitance at the pin still lets the sampled charge settle to 0.1% within the 60 ns high half of the clock
in fast mode. With capacitance at the pin that no longer holds. The pin capacitance shares charge with Cs1
at every sample and must then recharge through the source resistance within the same half clock, so such
a source needs a much lower resistance, like the benches' 100 Ohm with 1 pF.

### Reference

While CLK is low the bottom plates of Cs1 go to VREFP and VREFN. Each line then supplies at most
Cs1 (VREFP - VREFN) = 0.3 pC in one clock, and must settle within the DAC's window (59.4 ns at the slow
corner in fast mode, from the settle bench in the CI run of commit f426ef1). The benches give each line 20 Ohm of source resistance and
10 pF of decoupling, which settles each step in well under a nanosecond. A buffer with less decoupling
must settle the same step to 0.1% (0.6 mV) within that window. The mean reference current at +0.3 FS is
given under Performance.

### Clock

Every bench drives CLK with a 50% duty cycle and 100 ps edges through 50 Ohm. The first integrator settles
in the low half and the second in the high half, and the settling times leave 17 ns of each window at the
slow corner in fast mode (40.95 ns of 59.4 ns for the first, extracted, and 42.90 ns of 59.6 ns for the
second, schematic, from the settle and settle2 benches in the CI run of commit f426ef1). Keep the duty cycle within 40% to 60% in both
speeds, since the bias current and so the settling scale with the clock. Slower edges than 100 ps delay every
phase alike and were not simulated.

### Decimator

The sinc3 filter's response is (sin(pi f M / fs) / (M sin(pi f / fs)))^3 with M = 32. It droops by 0.43 dB
at fBW/5, 2.73 dB at fBW/2 and 11.76 dB at the band edge fBW, which is the output word rate's Nyquist
frequency. Its group delay is 3 (M - 1) / 2 = 46.5 clocks (5.8 us fast, 46.5 us slow), and a word is
taken on every 32nd registered bit. Correct the droop in the microcontroller where the application needs a
flat band.

## Performance

The rows of the specification and their figures from the last sign-off run (`bash .ci/run` on a clean
clone of commit f426ef1) are in [results.md](results.md) and the README, with the run
that made each figure and whether it comes from the model, the schematic or the extracted layout of the
first integrator (INT1). The main figures are summarised here.

| figure | value | from |
|---|---|---|
| DC conversion error, +0.3 FS, 256-clock triangular-weighted mean, through the logic | 0.0023 FS (tt, both speeds), 0.0028 FS (fast corner) | transistors, extracted INT1 |
| SQNR of the ideal loop, -6 dBFS near fBW/5 | 58.66 dB (58.29 and 58.44 dB at the resonator tolerance's ends) | model, ideal loop |
| SNDR with the circuits' parameters, -6 dBFS near fBW/5, worst corner and coefficient end | 58.11 dB fast, 58.10 dB slow (fast corner, coef_scale 0.75) | model, parameters from extracted INT1 and schematics |
| Thermal noise, SNR at -6 dBFS | 73.8 dB at the fast corner, 75.1 dB at tt | model parameters, an estimate from .noise |
| Supply power converting, tt | 0.614 mW fast (0.515 mW analog, 0.099 mW logic), 0.110 mW slow (0.097 and 0.013 mW) | transistors, extracted INT1; routed logic, gate-level |
| Reference current, tt, +0.3 FS | 1.55 uA out of VREFP and 1.48 uA into VREFN (fast), 0.194 and 0.185 uA (slow) | transistors, extracted INT1 |
| Wake-up, EN to bias within 2% and common modes within 20 mV | 1.59 us in fast mode (tt), 11.75 us in slow mode (fast corner) | transistors, extracted INT1 |
| Model against transistors, +0.3 FS, 256-clock mean | 0.0016 FS apart at tt | model and transistors |
| Power-down current, clock low, 100 ms asleep | AVDD 0.012 uA and DVDD 0.0065 uA at tt, 0.39 and 0.24 uA at the fast corner | transistors, extracted INT1 |
| Input-referred offset of INT1, untrimmed | sigma 2.87 mV (10 mismatch samples, tt) | transistors, extracted INT1 |
| INT1 settling, 0.1% of a 1 FS step | 40.95 ns at the slow corner in a 59.4 ns window | extracted INT1 |
| INT2 settling, 0.1% of its largest step in the loop | 42.90 ns at the slow corner in a 59.6 ns window | schematic |
| INT1 area | 158.3 x 151.0 um (23,891 um2) | layout |
| Logic | 1,412 cells, 18,668 um2 of cell area, setup slack 8.60 ns, hold slack 0.122 ns (slow and fast corners, 5% derate) | OpenROAD flow |

The logic's power comes from a gate-level simulation of the routed netlist converting a -6 dBFS bitstream
of the mode for 2048 clocks, read into OpenSTA with the routed parasitics at the typical Liberty. Its comb
and wake counter are clock-gated, which took it from 0.139 to 0.099 mW in fast mode at tt.

The single-bit second-order loop reaches 58.3 to 58.7 dB with ideal circuits, short of the specification's
60 dB. That limit is set by the loop's order, its single-bit quantizer and OSR 32, not by the circuits, which
cost the model 0.08 to 0.18 dB, within the architecture's 0.3 dB budget. Three attempts with the freedom
that the specification leaves (the notch within its tolerance, the input frequency, the adder's
coefficients) reached at best 58.74 dB (runs/sndr_attempt_*.txt). A multi-bit quantizer is the way past it.

The reference current is the mean over 32 clocks of conversion at +0.3 FS (benches/power.sp, `signoff sim
signoff/pecan_notch.toml power --corner tt`). It scales with the input and with the clock, and the supply
power rows leave it out.

## Plots

`make plots` and `make spectrum` make these pictures from the runs that they name.

![Model spectrum](model_spectrum_tt.png)

The model's output spectrum in both speeds at -6 dBFS near fBW/5, with the parameters that the model bench
derived from the block simulations at tt (2^16 clocks, seed 1, noise an estimate from .noise): 58.74 dB in
fast mode and 58.78 dB in slow mode, against 59.08 dB for the ideal loop on the same record.

![SNDR against input level](sndr_level_tt.png)

SNDR against input level from the model with the tt parameters, each point the mean of 8 phases of 2^17
clocks. The loop peaks at 59.1 dB (fast) and 59.3 dB (slow) near -4 dBFS and overloads above -2 dBFS. Below
about -60 dBFS the ideal loop has a dead zone, in which a small tone reads low.

![Transistor spectrum against the model](../runs/spectrum_tt.png)

The whole modulator on transistors at tt in fast mode, with INT1 extracted, against the model on the same
2048-clock stimulus (`make spectrum`, recorded in runs/spectrum_tt.txt). One record of 2048 clocks scatters
by several dB with the tone's phase (55.7 to 66.5 dB for the model over 16 phases), so the transistor's 61.2 dB
and the model's 58.6 dB agree within that spread. The ideal loop repeats the first 102 transistor decisions
after RUN bit for bit.

![Wake-up](wake_tt_fast.png)

A wake-up into fast mode at tt after 1 us asleep in slow mode, with INT1 extracted and the logic driving RUN
(the wake bench's first case): the bias currents settle within 2% in 0.41 us and the output common modes
within 20 mV in 1.34 us.

![OTA schematic](ota_schematic.png)

The amplifier of both integrators (`xschem/ota.sch`, drawn by `make schematic-png`): a folded cascode with a
PMOS input pair, PMOS current sources and cascodes on top, NMOS cascodes whose gates are driven by boosters
beside them, and the folding sinks at the bottom, with its bias replicas, EN inverter and power-down clamps
below. INT1 uses it at full size (s = 4) and INT2 at a quarter.

![INT1 layout](int1_layout.png)

The first integrator's layout, 158.3 x 151.0 um.
