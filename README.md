# pecan-notch

pecan-notch is the general-purpose ADC of a low-power microcontroller on IHP SG13G2. It is a 1.2 V fully
differential switched-capacitor second-order delta-sigma modulator with a single-bit quantizer and a
feedforward loop filter. A local resonator around the two integrators moves the noise transfer function's
zeros from DC to a complex pair at fBW/sqrt(3), so the NTF is 1 - delta z^-1 + z^-2 with 2 - delta of about
0.0032. It runs at OSR 32 in two speeds, 8 MS/s for a 125 kHz band and 1 MS/s for a 15.6 kHz band, powers
down to leakage and wakes within microseconds. A sinc3 decimate-by-32 filter is to follow it.

This release holds the whole modulator on transistors, converting at every corner. The real-number model,
the decimator logic and the layout are not built yet (see [Open items](#open-items)).

```
INP/INN ---+--> [Cs1 + DAC] --> INT1 --x1--> [Cs2] --> INT2 --x2--+
           |        ^   ^---------- [Cr, -g*x2] ------------------+
           |        |                                             |
           +--------|----> [adder u + 4*x1 + 16*x2] <--- x1, x2 --+
                    |                 |
                    +--- BS <-- latch <-- StrongARM (fires at the fall of p1)

CLK -------> clkgen: non-overlapping p1, p1d, p2, p2d and the comparator clock
EN, SLOW --> bias: beta multiplier with start-up and power-down, VCMI, VCMC, OTA bias currents
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from one run of
`signoff run signoff/pecan_notch.toml` on a clean clone through `.ci/run`, over the tt, slow (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, 85 C) corners with fixed-seed mismatch where a row asks for it. The model and
logic rows are not measured yet, and the verdict of that run was SIGNOFF OPEN.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| convert: +0.3 FS DC, triangular-weighted mean over 256 clocks, error, both speeds at tt | at most 0.01 FS | 0.0011 FS | tt, fast mode | 0.0089 FS |
| convert_corners: the same, fast mode, every corner | at most 0.01 FS | 0.0011 FS | tt | 0.0089 FS |
| settle: INT1, 0.1% of a 1 FS step after the largest step, fast mode | at most 55 ns | 37.8 ns (window 59.6 ns) | slow | 17.2 ns |
| power_fast: supply power converting, fast mode | at most 0.9 mW | 0.511 mW | tt | 0.389 mW |
| power_slow: supply power converting, slow mode | at most 0.15 mW | 0.097 mW | tt | 0.053 mW |
| wake_fast: EN to bias within 2% and output common modes within 20 mV | at most 5 us | 1.66 us | tt | 3.34 us |
| wake_slow: the same, slow mode | at most 20 us | 11.75 us | fast | 8.25 us |
| pd_current: AVDD with EN low and the clock held low | at most 1 uA | 0.015 uA | tt | 0.985 uA |
| pd_current_hot (reported) | none | 0.41 uA | fast | |
| pm_int1: INT1 differential loop | at least 60 deg | 84.7 deg | fast, slow mode | 24.7 deg |
| pm_int1_cm: INT1 common-mode loop | at least 45 deg | 84.6 deg | fast, slow mode | 39.6 deg |
| pm_int2: INT2 differential loop | at least 60 deg | 85.6 deg | fast, fast mode | 25.6 deg |
| pm_int2_cm: INT2 common-mode loop | at least 45 deg | 87.2 deg | fast, fast mode | 42.2 deg |
| startup: bias from zero current, 5 mismatch samples a corner | at most 5 us | 1.29 us | tt | 3.71 us |
| resonator: 2 - delta over its nominal 0.003212, 5 mismatch samples a corner | 0.75 to 1.25 | 0.967 to 0.973 | slow | 0.22 |
| offset: INT1 input-referred, sigma of 10 mismatch samples (reported) | none | 2.28 mV | tt | |
| sndr_fast, sndr_slow, model_agreement | 60 dB, 60 dB, 0.01 FS | not measured | | the model is not built |
| logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | not measured | | the logic is not built |

The wake rows take the slowest of three cases at each corner: a 1 us sleep after converting in the other
speed, and a long sleep with the integrators' floating nodes forced to ground and then to the supply. The
resonator ratio sits at 0.97 of nominal because Cr/Ci1 is built as 1/80 against g = 0.01285.

## Running it

You need the tools listed under [Tools](#tools). Two commands cover the usual work:

| command | what it does |
|---|---|
| `make convert` | The main job: the whole modulator converts +0.3 FS DC at the typical corner in both speeds, and prints the triangular-weighted bitstream mean and its error |
| `make check` | The tests: the measurement code's unit tests, the open items, and `signoff run` on every configuration in `signoff/`. `.ci/run` calls it |

Other targets are `make netlists` (the xschem leaf cells to SPICE), `make sweeps` (switch on-resistance and
comparator decision time at the slow corner, recorded under `runs/`) and `make seconds` (seconds per clock
of the whole netlist). To run one bench at one corner while you design, use
`signoff sim signoff/pecan_notch.toml BENCH --corner tt`.

## Tools

| tool | use |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/pecan_notch.toml` runs every bench at every corner of the specification and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 | All simulations, with the kit's PSP models through OSDI |
| xschem | Netlists the leaf cells |
| IHP SG13G2 kit | Under `$PDK_ROOT/ihp-sg13g2`: sg13_lv MOS, cap_cmim, rppd and sg13g2_stdcell |
| Python 3 with NumPy, pytest | The bitstream and wake-up measurements and their tests |

## Ports

| port | direction | description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply: bias, OTAs, CMFB, comparator |
| DVDD, DVSS | supply | Digital supply: clock generator, latch, DAC drive, clear gating |
| INP, INN | input | Differential input, common mode VCM, full scale +/-(VREFP - VREFN) |
| VREFP, VREFN | input | Reference, 0.9 V and 0.3 V, supplied by the chip |
| VCM | input | Reference mid-point, 0.6 V, the output common mode of both integrators |
| CLK | input | Sampling clock, 8 MHz in fast mode and 1 MHz in slow mode, high in p1 |
| EN | input | Enable. Low powers the modulator down and clears both integrators |
| SLOW | input | Speed, latched by the logic at EN's rise (1 gives slow mode) |
| RUN | input | Releases the integrators, 40 clocks (fast) or 20 clocks (slow) after EN rises |
| BS | output | The bitstream. 1 means the loop's sum was positive, and the DAC then subtracts full scale |

Until the logic exists, RUN and SLOW are driven by the benches exactly as the logic will drive them. A change
of speed is always a power-down and a wake-up: drop EN, change SLOW and the clock, then raise EN.

## Operation

In p1 (CLK high) the first integrator samples the input on the bottom plates of Cs1, the resonator capacitor
Cr samples x2, the second integrator integrates and the passive adder follows u, x1 and x2. The comparator
fires at the fall of p1. In p2 the bottom plates of Cs1 go to VREFP or VREFN by the latched bit, Cr dumps
crosswise into the first integrator, and the second integrator samples x1. The early phases open the
top-plate switches first. BS changes 0.17 ns (fast corner) to 1.6 ns (slow corner, small inputs) after CLK
falls and holds until the next fall, so register it at CLK's rising edge, half a clock from either change.
The DAC reads it in p2.

While RUN and EN are not both high, each integrator holds its summing nodes at VCMI and shorts its outputs,
so both its differential and its common-mode charge start from a known state at every wake-up.

| block | file | design point |
|---|---|---|
| bias | `xschem/bias.sch` | Beta multiplier with an rppd resistor, start-up that senses zero current, power-down clamps, 8 or 1 output legs switched in their drains, buffered VCMI (0.25 V) and VCMC (0.9 V) |
| OTA | `xschem/ota.sch` | Folded cascode with a PMOS input pair and boosted NMOS cascodes, full size in INT1 (80 uA tail at tt) and a quarter in INT2 |
| CMFB | `xschem/cmfb.sch` | Switched-capacitor, Cs/Cc = 1/2 |
| switches | `xschem/tgate.sch` | Transmission gates, 20 um for the input switch (7 kOhm at the slow corner) |
| comparator | `xschem/comparator.sch` | StrongARM with an NMOS pair at 0.9 V and a NOR latch |
| clock generator | `xschem/clkgen.sch` | Cross-coupled NAND gates from the kit's cells, gaps of 0.56 ns (fast) to 1.6 ns (slow) |
| integrators | `spice/int1.spice`, `spice/int2.spice` | Cs1 = 20, Ci1 = 80, Cr = 1 units of 25 fF; Cs2 = 4, Ci2 = 16 units |
| quantizer | `spice/quantizer.spice` | Adder of 12.5, 50 and 200 fF reset to VCMC in p2, and the comparator |
| modulator | `spice/pecan_notch.spice` | The top level |

Every MOS device takes its junction areas and perimeters from the kit's pre-layout estimate, which its model
wrapper computes from w and ng. The blocks that stay schematic (INT2, the quantizer, the comparator, the bias
and the clock generator) carry estimated wire loads (the kit's cparasitic, which follows the capacitor
corner). The cells that the drawn INT1 shares with them (ota, cmfb, tgate) carry none, so INT2 places the
estimates of its amplifier's and CMFB's ports at its own level, and the drawn INT1 has only what extraction
finds.

## Simulation speed

The whole modulator has 329 transistors. A 22-clock run at tt in fast mode takes 2.75 s of analysis
time a clock on one core (`make seconds`, recorded in `runs/seconds_per_clock.txt`, schematic). The
whole-modulator decks relax reltol to 1e-3, which halves that time, and cap the step at a fiftieth of a
clock in slow mode. A conversion run of about 300 clocks takes 13 to 15 minutes. `signoff run` took 40 minutes on
8 cores, where each ngspice run has one thread, and CI prints the time of each of its stages.

## Project layout

| folder | contents |
|---|---|
| `xschem/` | Leaf cells, schematics and symbols |
| `spice/` | The levels above the leaf cells |
| `benches/` | ngspice decks, one per row of the specification, and characterisation decks |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `scripts/` | Netlisting, measurement and recording scripts |
| `tests/` | Tests of the measurement code, and the planted faults |
| `runs/` | Recorded sweeps |
| `doc/` | Design review and design failures |
| `model/`, `rtl/`, `layout/` | The model, the logic and the layout, not built yet |

## Open items

Everything of the specification that is not met or not built yet stands in `signoff/pending`, with its
figure and reason, and CI prints that list. See `doc/design_review.rst` for the review of the plan and
`doc/failures.md` for the design failures met so far.
