# pecan-notch

pecan-notch is the general-purpose ADC of a low-power microcontroller on IHP SG13G2. It is a 1.2 V fully
differential switched-capacitor second-order delta-sigma modulator with a single-bit quantizer and a
feedforward loop filter. A local resonator around the two integrators moves the noise transfer function's
zeros from DC to a complex pair at fBW/sqrt(3), so the NTF is 1 - delta z^-1 + z^-2 with 2 - delta of about
0.0032. It runs at OSR 32 in two speeds, 8 MS/s for a 125 kHz band and 1 MS/s for a 15.6 kHz band, powers
down to leakage and wakes within microseconds. A sinc3 decimate-by-32 filter is to follow it.

This release holds the whole modulator on transistors, converting at every corner, with the first
integrator drawn in the kit's layers, DRC clean, LVS matched and simulated after extraction wherever a bench
holds it. The real-number model and the decimator logic are not built yet (see [Open items](#open-items)).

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

The figures below come from one run of `bash .ci/run` on a clean clone, which runs `signoff run
signoff/pecan_notch.toml` (kind models) and `signoff run signoff/int1.toml` (kind analog) over the tt, slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) corners,
with fixed-seed mismatch where a row asks for it. The column "from" says whether a figure comes from the
extracted layout of the first integrator (INT1, capacitance extracted by signoff, with the other blocks as
schematics) or from the schematic alone. The model and logic rows are not measured yet, so the verdict of
the models configuration is SIGNOFF OPEN. The analog configuration of INT1 gives SIGNOFF PASS.

| row | limit | worst | where | margin | from |
|---|---|---|---|---|---|
| convert: +0.3 FS DC, triangular-weighted mean over 256 clocks, error, both speeds at tt | at most 0.01 FS | 0.00034 FS | tt, both speeds | 0.0097 FS | extracted INT1 |
| convert_corners: the same, fast mode, every corner | at most 0.01 FS | 0.00034 FS | tt | 0.0097 FS | extracted INT1 |
| settle: INT1, 0.1% of a 1 FS step after the largest step, fast mode | at most 55 ns | 44.8 ns (window 59.2 ns) | slow | 10.2 ns | extracted INT1 |
| settle (int1.toml): the same on INT1 alone | at most 55 ns | 44.8 ns (window 59.3 ns) | slow | 10.2 ns | extracted INT1 |
| power_fast: supply power converting, fast mode | at most 0.9 mW | 0.516 mW | tt | 0.384 mW | extracted INT1 |
| power_slow: supply power converting, slow mode | at most 0.15 mW | 0.098 mW | tt | 0.052 mW | extracted INT1 |
| wake_fast: EN to bias within 2% and output common modes within 20 mV | at most 5 us | 1.59 us | tt | 3.41 us | extracted INT1 |
| wake_slow: the same, slow mode | at most 20 us | 11.75 us | fast | 8.25 us | extracted INT1 |
| pd_current: AVDD with EN low and the clock held low | at most 1 uA | 0.014 uA | tt | 0.986 uA | extracted INT1 |
| pd_current_hot (reported) | none | 0.41 uA | fast | | extracted INT1 |
| pm_int1: INT1 differential loop | at least 60 deg | 84.8 deg | fast, slow mode | 24.8 deg | schematic |
| pm_int1_cm: INT1 common-mode loop | at least 45 deg | 84.5 deg | fast, slow mode | 39.5 deg | schematic |
| pm_int2: INT2 differential loop | at least 60 deg | 85.7 deg | fast, fast mode | 25.7 deg | schematic |
| pm_int2_cm: INT2 common-mode loop | at least 45 deg | 86.9 deg | fast, fast mode | 41.9 deg | schematic |
| startup: bias from zero current, 5 mismatch samples a corner | at most 5 us | 1.29 us | tt | 3.71 us | schematic |
| resonator: 2 - delta over its nominal 0.003212, 5 mismatch samples a corner | 0.75 to 1.25 | 0.957 to 0.965 | fast | 0.21 | extracted INT1 |
| offset: INT1 input-referred, sigma of 10 mismatch samples (reported) | none | 1.94 mV | tt | | extracted INT1 |
| area_int1 (reported) | none | 35,796 um2 (229.0 x 156.3 um) | | | layout |
| sndr_fast, sndr_slow, model_agreement | 60 dB, 60 dB, 0.01 FS | not measured | | the model is not built | |
| logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | not measured | | the logic is not built | |

The wake rows take the slowest of three cases at each corner: a 1 us sleep after converting in the other
speed, and a long sleep with the integrators' floating nodes forced to ground and then to the supply. The
resonator ratio sits below 1 because Cr/Ci1 is built as 1/80 against g = 0.01285, and the extracted INT1 adds
about 0.7 fF (2.7%) from each Cr top plate to its own bottom plate, which lowers it a little further. The
stability rows hold the amplifiers in the stab bench, which are schematics. The drawn INT1's damping is
shown by the settle bench's overshoot, which is the same on the extracted netlist as on the schematic: 10.6%
against 13.9% at tt, and 32.8% against 32.6% at the slow corner, where the step slews.

## Running it

You need the tools listed under [Tools](#tools). Two commands cover the usual work:

| command | what it does |
|---|---|
| `make convert` | The main job: the whole modulator, with INT1 extracted, converts +0.3 FS DC at the typical corner in both speeds, and prints the triangular-weighted bitstream mean and its error. It exits non-zero if either conversion misses 0.01 FS |
| `make check` | The tests: the measurement code's unit tests, the open items, and `signoff run` on every configuration in `signoff/`. `.ci/run` calls it |

Other targets are `make netlists` (the xschem leaf cells to SPICE), `make int1-schematic` (INT1 with its
children, the netlist that its layout is compared with), `make layout` (INT1's GDS under `build/layout/`),
`make layout-png` (the picture in `doc/`), `make crossed` (the crossed corners, recorded in
`runs/crossed.txt`), `make sweeps` (switch on-resistance and comparator decision time at the slow corner,
recorded under `runs/`) and `make seconds` (seconds per clock of the whole netlist). To run one bench at one
corner while you design, use `signoff sim signoff/pecan_notch.toml BENCH --corner tt`.

## Tools

| tool | use |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/pecan_notch.toml` runs every bench at every corner of the specification and holds each figure to its row, and `signoff run signoff/int1.toml` judges the drawn INT1 (DRC, LVS, extraction, its settle row). The last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 | All simulations, with the kit's PSP models through OSDI |
| xschem | Netlists the leaf cells |
| Magic 8.3 | Draws INT1 with the kit's device generators, and extracts it (through signoff) |
| KLayout, netgen | The kit's DRC deck and LVS, run by signoff |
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

## Layout of the first integrator

![INT1 layout](doc/int1_layout.png)

INT1 is drawn by Magic Tcl scripts in `layout/` with the kit's device generators, one script a block:
`ota.tcl`, `cmfb.tcl`, `caps.tcl` and `switches.tcl`, with shared helpers in `draw.tcl`, joined and wired
by `int1.tcl` (`make layout`). The block is 229.0 x 156.3 um, and signoff's extraction finds 2.26 pF of
wiring capacitance in it.

| part | arrangement |
|---|---|
| OTA | Rows of kit transistors, each with its guard ring. The input pair is a common-centroid quad (ABBA over BAAB) with a dummy at each end of both rows, in one n-well tied to the tail. The current sources and cascodes are interdigitated pairwise, and the bias mirror is one interdigitated row with dummies at its ends |
| CMFB | 24 MIM units in six columns (CCP, CCN, CSP, CSN, CCN, CCP) with its eight switches beside them |
| capacitor array | Ci1, Cs1 and Cr from one 25 fF cap_cmim unit (4.03 x 4.03 um at a 5.47 um pitch), 202 units in rows of ten mirrored about the centre, so every capacitor's centroid is at the centre, with 38 dummy units inside and a ring of 72 around it, all tied to AVSS. Cr's two units sit beside the centre, surrounded by dummies over a grounded Metal5 plane |
| switches | Beside the array, with the summing-node and Cr switches on the array's side and the phase lines on the far side |

Top plates run on TopMetal1 and bottom plates on Metal5 and Metal4. Each Cr top plate leaves the array in
its own channel over grounded metal, and the top-level route checks that no bottom-plate route crosses a Cr
top plate. In the extracted netlist each Cr top plate couples at most 4.5 aF to any other bottom plate
(about 14 aF in all, 0.06% of Cr). The summing nodes cross the switch cell's phase lines once, at right
angles, for 0.02 to 0.16 fF to each line.

The drawn block has one ground, AVSS, because its substrate joins every ground: its standard cells return to
AVSS. Its LVS compares devices alone, since the cells that it shares with the schematic blocks (ota, cmfb,
tgate) carry no estimated wire loads. The planted layout fault (`tests/faults/ci1_strap_short.patch`) leaves
one Ci1 unit's top plate off its strap, and LVS catches it.

## Simulation speed

A 22-clock run of the whole modulator at tt in fast mode takes 1.78 s of analysis time a clock on one core
with INT1 as a schematic and 3.33 s with INT1 extracted (`make seconds`, recorded in
`runs/seconds_per_clock.txt`). The extracted INT1 holds every finger group and capacitor unit as its own
device (396 transistors and 336 capacitor units, against about 100 transistor and 10 capacitor instances in
the schematic), which is where the time goes. The whole-modulator decks relax reltol to 1e-3 and cap the
step at 5 ns (a 25th of a fast clock), so that no clock edge is crossed in one coarse step. A fast-mode
conversion run of 300 clocks takes about 14 minutes with INT1 extracted. On a clean clone, `bash .ci/run`
took 47 minutes on 8 cores (2,790 s in its check stage, both configurations), where each ngspice run has one
thread, and CI prints the time of each of its stages. The 25 mismatch runs of the coef and offset benches,
each holding the extracted INT1, take the largest share of that time, and the longest single runs are the
slow-mode wake runs (about 15 minutes).

## Crossed corners

`make crossed` runs each block's shortest bench and the dc bench at five crossings of the specification's
ranges that the locked corners leave out, from `corners/crossed.toml`, with INT1 as a schematic (which
carries no wire loads, since the drawn block takes them from extraction), and records what it printed in
`runs/crossed.txt`, misses too. CI does not run it.

| corner | process | passives | supply | temperature |
|---|---|---|---|---|
| ss_fastpassives_cold | ss | bcs | 1.08 V | -40 C |
| ff_slowpassives_hot_low | ff | wcs | 1.08 V | 85 C |
| sf_cold_low | sf | typical | 1.08 V | -40 C |
| fs_cold_low | fs | typical | 1.08 V | -40 C |
| ss_hot_low | ss | wcs | 1.08 V | 85 C |

Every block keeps working at the crossings, and every row that its bench holds is met there, with one
exception. The settle row's worst is 28.1 ns (sf, cold), the phase margins stay at 86.5 deg and up, the
bias starts within 1.35 us, the resonator ratio stays within 0.963 to 0.969, the 20 um input switch stays
at or below 7.1 kOhm, the comparator decides on 1 mV within 1.11 ns, the phase gaps stay at 0.93 ns or more
and the adder and comparator make no wrong decision. The conversion holds an error of 0.000024 FS at four
crossings. At ss MOS with bcs passives (1.08 V, -40 C), ngspice stopped the conversion run with 'timestep
too small' at VREFP about 35 clocks after RUN, so that case gives no figure and stands in
`signoff/pending`.

## Project layout

| folder | contents |
|---|---|
| `xschem/` | Leaf cells, schematics and symbols |
| `spice/` | The levels above the leaf cells |
| `benches/` | ngspice decks, one per row of the specification, and characterisation decks |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `corners/` | Configurations outside the sign-off: the main job's and the crossed corners' |
| `layout/` | The Magic scripts that draw INT1 |
| `scripts/` | Netlisting, measurement, joining, recording and picture scripts |
| `tests/` | Tests of the measurement code, and the planted faults |
| `runs/` | Recorded sweeps |
| `doc/` | Design review, design failures and the layout picture |
| `model/`, `rtl/` | The model and the logic, not built yet |

## Open items

Everything of the specification that is not met or not built yet stands in `signoff/pending`, with its
figure and reason, and CI prints that list. See `doc/design_review.rst` for the review of the plan and
`doc/failures.md` for the design failures met so far.
