# pecan-notch

pecan-notch is the general-purpose ADC of a low-power microcontroller on IHP SG13G2. It is a 1.2 V fully
differential switched-capacitor second-order delta-sigma modulator with a single-bit quantizer and a
feedforward loop filter, followed by a sinc3 decimate-by-32 filter that gives 17-bit words. A local
resonator around the two integrators moves the noise transfer function's zeros from DC to a complex pair at
fBW/sqrt(3), so the NTF is 1 - delta z^-1 + z^-2 with 2 - delta of about 0.0032. It runs at OSR 32 in two
speeds, 8 MS/s for a 125 kHz band and 1 MS/s for a 15.6 kHz band, powers down to leakage and wakes within
microseconds.

This release holds the whole modulator on transistors with its first integrator drawn, DRC clean, LVS
matched and simulated after extraction wherever a bench holds it; the logic (reset, speed latch, wake
counter, bit register and decimator) in SystemVerilog, routed by the kit's stock OpenROAD flow and joined to
every whole-modulator run through d_cosim; and a real-number model whose parameters come from block
simulations at each corner. The leaf cells are drawn in xschem as the circuits they are, and the supply
power figures include the routed logic's power from a gate-level run. The first integrator also has a middle
DAC level (port BZ), held off in the single-bit loop, for a three-level mode. [doc/datasheet.md](doc/datasheet.md)
is the user guide.

```
INP/INN ---+--> [Cs1 + DAC] --> INT1 --x1--> [Cs2] --> INT2 --x2--+
           |        ^   ^---------- [Cr, -g*x2] ------------------+
           |        |                                             |
           +--------|----> [adder u + 4*x1 + 16*x2] <--- x1, x2 --+
                    |                 |
                    +--- BS <-- latch <-- StrongARM (fires at the fall of p1)
                                      |
CLK, EN, SLOW ---> logic: reset synchroniser, SLOW latch, wake counter, bit register,
                   sinc3/32 ---> DATA[16:0], VALID, STROBE; RUN, SLOWQ ---> integrators, bias
CLK, EN ---------> clkgen: non-overlapping p1, p1d, p2, p2d and the comparator clock
EN, SLOWQ -------> bias: beta multiplier with start-up and power-down, VCMI, VCMC, OTA bias currents
```

## Results

`signoff run` judges every row of the specification over the tt, slow (ss, 1.08 V, -40 C) and fast (ff,
1.32 V, 85 C) corners, with fixed-seed mismatch where a row asks for it. Its table for the last clean-clone
CI run, with the worst figure of each row, where it occurred, its margin and whether it comes from the
model, the schematic or the extracted layout of the first integrator (INT1), is in
[doc/results.md](doc/results.md). The main figures come from `bash .ci/run` on a clean clone of commit
f426ef1, which took 37 minutes on 8 cores. In that run the configuration of INT1 (kind analog) gave
SIGNOFF PASS, and the models configuration gave SIGNOFF OPEN: every row was met at every corner except the
two 60 dB SNDR rows, which stay on the pending list as out of reach. The ideal single-bit loop reaches 58.3
to 58.7 dB at -6 dBFS near fBW/5, and the circuits cost it 0.06 to 0.18 dB.

| row | limit | worst | from |
|---|---|---|---|
| convert, convert_corners: +0.3 FS DC, 256-clock triangular-weighted mean of the bits that the logic registered, error | at most 0.01 FS | 0.0028 FS (fast corner); 0.0023 FS at tt in both speeds | transistors, extracted INT1 |
| model_agreement: the same from the model against the transistors, tt | at most 0.01 FS | 0.0016 FS | model and transistors |
| settle: INT1, 0.1% of a 1 FS step after the largest step, fast mode | at most 55 ns | 40.95 ns at slow (window 59.4 ns) | extracted INT1 |
| settle2 (own row): INT2, 0.1% of its largest step in the loop, fast mode | at most 55 ns | 42.90 ns at slow (window 59.6 ns) | schematic |
| power_fast, power_slow: supply power converting, tt, analog blocks plus routed logic | 0.9 and 0.15 mW | 0.614 mW (0.515 + 0.099) and 0.110 mW (0.097 + 0.013) | transistors, extracted INT1; logic gate-level with routed parasitics |
| wake_fast, wake_slow: EN to bias within 2% and common modes within 20 mV | 5 and 20 us | 1.59 us (tt) and 11.75 us (fast) | transistors, extracted INT1 |
| pd_current: AVDD, EN low, clock held low, 100 ms asleep, tt | at most 1 uA | 0.012 uA (0.39 uA hot, reported) | transistors, extracted INT1 |
| pd_dvdd, pd_dvdd_powerup (own rows): DVDD of the analog top, clock held low, 100 ms after converting and after a power-up with EN low | at most 1 uA | 0.24 uA (fast); 0.0065 uA at tt | transistors, extracted INT1 |
| pm_int1, pm_int1_cm, pm_int2, pm_int2_cm: phase margins | 60, 45, 60, 45 deg | 84.5 deg and up | schematic |
| startup: bias from zero current, 5 mismatch samples a corner | at most 5 us | 1.29 us | schematic |
| resonator: 2 - delta over its nominal, 5 mismatch samples a corner | 0.75 to 1.25 | 0.954 (fast) | extracted INT1 |
| dac_middle (own row): INT1's middle DAC level off the line through the outer levels, 5 mismatch samples at tt | within 200 ppm | 11.3 ppm | extracted INT1 |
| sndr_fast, sndr_slow: -6 dBFS near fBW/5, both ends of the resonator tolerance | at least 60 dB | 58.11 and 58.10 dB (fast corner, coef_scale 0.75), unmet, out of reach | model |
| model_loss_fast, model_loss_slow (own rows): the model against the ideal loop, same stimulus | within 0.3 dB | 0.17 and 0.18 dB (fast corner); 0.06 to 0.10 dB at slow | model |
| logic_bench, logic_reset: failed checks, unknown output bits | 0 and 0 | 0 and 0 | RTL (Verilator, Icarus) |
| flow_violations, flow_setup, flow_hold: stock OpenROAD flow, slow and fast corners, 5% derate | 0, 0 ns, 0 ns | 0, 8.60 ns, 0.122 ns | routed logic |
| offset (reported): INT1 input-referred, sigma of 10 mismatch samples | | 2.87 mV | extracted INT1 |
| area_int1 (reported) | | 23,891 um2 (158.3 x 151.0 um) | layout |

In that run the decimator fault (logic_bench, 54 failures), the bias clamp's polarity (startup) and the
adder's x2 branch drawn with half its units (model_loss_fast, 2.18 dB) were caught, and the layout fault of
INT1 was caught by LVS. Three
attempts at the 60 dB rows are recorded under `runs/` (`make sndr-attempts`, best 58.74 dB with the slow
corner's parameters).

## Running it

You need the tools listed under [Tools](#tools). Two commands cover the usual work:

| command | what it does |
|---|---|
| `make convert` | The main job: the whole modulator, with INT1 extracted and the logic in Icarus, converts +0.3 FS DC at the typical corner in both speeds, and prints the triangular-weighted mean of the bits that the logic registered, its error, and the model's figure on the same input. It exits non-zero if either conversion misses 0.01 FS |
| `make check` | The tests: the unit tests of the measurement, model and parameter code, the open items, and `signoff run` on every configuration in `signoff/`. `.ci/run` calls it |

Other targets:

| target | what it does |
|---|---|
| `make netlists`, `make int1-schematic`, `make layout`, `make layout-png` | xschem leaf cells to SPICE, INT1 with its children, INT1's GDS under `build/layout/`, its picture in `doc/` |
| `make cosim`, `make model` | The logic's Icarus image for d_cosim, and the model's Verilator binary |
| `make logic-lint`, `make logic-bench`, `make reset-bench`, `make flow` | The logic's lint, its self-checking bench, its reset test and its routed block, each in `build/` |
| `make sndr-attempts` | The three recorded attempts at the 60 dB rows, under `runs/` |
| `make spectrum` | The transistor-level spectrum of the whole modulator at tt in fast mode (2048 clocks, about two hours on one core) and the model's on the same stimulus, recorded under `runs/` |
| `make plots` | The datasheet's plots from the model and the recorded runs |
| `make crossed`, `make leakage`, `make sweeps`, `make seconds` | The crossed corners, power-down current at every crossing of supply, temperature and process, the switch and comparator sweeps at the slow corner, and seconds per clock, each recorded under `runs/` |
| `make schematic-match`, `make schematic-png` | Each leaf cell's netlist compared by netgen with the cell at an earlier revision (`REV`), recorded under `runs/`, and the OTA's schematic as a picture in `doc/` |
| `make results` | The results table in `doc/results.md` from signoff's reports of a whole run |

To run one bench at one corner while you design, use `signoff sim signoff/pecan_notch.toml BENCH --corner tt`.

## Tools

| tool | use |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/pecan_notch.toml` runs every bench at every corner of the specification and holds each figure to its row, and `signoff run signoff/int1.toml` judges the drawn INT1 (DRC, LVS, extraction, its settle row). The last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 | All simulations, with the kit's PSP models through OSDI and the logic through d_cosim (ivlng) |
| xschem | Netlists the leaf cells |
| Magic 8.3 | Draws INT1 with the kit's device generators, and extracts it (through signoff) |
| KLayout, netgen | The kit's DRC deck and LVS, run by signoff |
| Icarus Verilog 13 | The logic inside the whole-modulator decks, and the reset test |
| Verilator 5 | The model and the logic's self-checking bench |
| Yosys, OpenROAD flow scripts | The logic's synthesis (read_slang) and its routed block, from `$FLOW_HOME` |
| IHP SG13G2 kit | Under `$PDK_ROOT/ihp-sg13g2`: sg13_lv MOS, cap_cmim, rppd and sg13g2_stdcell |
| Python 3 with NumPy, pytest | Measurements, the model's runner and parameter derivation, and their tests. matplotlib only for `make plots` and `make spectrum` |
| ImageMagick | The OTA's schematic picture (`make schematic-png`) |

## Ports

The ports, their timing, the modes and the wake-up sequence are described in
[doc/datasheet.md](doc/datasheet.md). RUN and SLOWQ are driven by the logic, which registers BS at CLK's
rising edge, half a clock from either of its changes. A change of speed is always a power-down and a
wake-up: drop EN, change SLOW and the clock, then raise EN.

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
| clock generator | `xschem/clkgen.sch` | Cross-coupled NAND gates from the kit's cells, gaps of 0.56 ns (fast) to 1.6 ns (slow), and a comparator clock held low while EN is low, which keeps the StrongARM in reset |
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
`ota.tcl`, `cmfb.tcl`, `caps.tcl` and `switches.tcl`, with small shared helpers (a device call, a via stack,
a labelled pin) in `draw.tcl`, joined and wired by `int1.tcl` (`make layout`). Every device is placed at a
named position and every net's wires are drawn one by one, with the matching patterns written out. The
block is 158.3 x 151.0 um (23,891 um2).

| part | arrangement |
|---|---|
| OTA | Four rows of kit transistors, 43 x 62 um, with the input pair in its own n-well beside them. The input pair is an ABBA over BAAB quad with a dummy at each end of both rows. The current sources and both cascode rows are interdigitated ABBA with their drains in line, and the bias mirror is one interdigitated device. Every other schematic device is one kit device with its fingers |
| CMFB | Six MIM columns mirrored about the centre (CCP CCN CSP, CSN CCP CCN) with its eight transmission gates beside them |
| capacitor array | Ci1, Cs1 and Cr from one 25 fF cap_cmim unit at a 5.47 um pitch. Every P capacitor and its N twin sit at the same distance from the centre, and every capacitor's centroid is at the centre: Ci1P takes rows 1, 2, 9 and 10 above the centre and rows 4 to 7 below it, Ci1N the mirror rows, and the Cs1 rows at distances 3 and 8 are split at the centre column between P and N. Dummies inside and a ring around the array are tied to AVSS. Cr's two units sit beside the centre, each top plate leaving in its own channel over grounded metal |
| switches | Beside the array, P and N halves from one table of positions, with the summing-node and Cr switches on the array's side, the DAC drive and the middle-level gate below |

Top plates run on TopMetal1 and TopMetal2 and bottom plates on Metal5, Metal4 and Metal2. In the extracted
netlist each Cr top plate couples at most 4.46 aF to any other bottom plate.

The drawn block has one ground, AVSS, because its substrate joins every ground: its standard cells return to
AVSS. Its LVS compares devices alone, since the cells that it shares with the schematic blocks (ota, cmfb,
tgate) carry no estimated wire loads. The planted layout fault (`tests/faults/ci1_strap_short.patch`) leaves
one Ci1 unit's top plate off its strap, and LVS catches it.

## Simulation speed

A 22-clock run of the whole modulator at tt in fast mode took 2.75 s of analysis time a clock on one core
with INT1 as a schematic and 3.45 s with INT1 extracted (`make seconds`, recorded in
`runs/seconds_per_clock.txt`, on a machine of this project's kind with 8 cores and a load of 5 to 6 from
other runs, so the ratio of 1.25 is the firmer figure). The extracted INT1 holds 155 transistors, one for
each finger, against 116 in its schematic, and its 336 capacitor units each as a device. The whole-modulator decks relax reltol to 1e-3 and cap the
step at 5 ns (a 25th of a fast clock), so that no clock edge is crossed in one coarse step. The two
power-down decks sleep for 100 ms instead, so their step grows to 100 us once the clock stops, and the
clock's edges before that are breakpoints that no step crosses. The logic runs
in Icarus through d_cosim and costs little itself, but ngspice tightens its step control for the whole
circuit once an XSPICE device is present, so the decks that hold the logic keep trtol at 7 (`set
xtrtol=7`). In the clean-clone CI run of commit f426ef1, with 8 cores shared by every bench, a fast-mode
conversion of 300 clocks with the logic and INT1 extracted took about 13 minutes at tt and the slow-mode
one about 18 minutes, and each wake bench (three cases) 10 to 13 minutes. signoff's time limits of those commands (120 minutes)
leave room for a machine three times slower. The integrator benches for the resonator and the offset run at reltol 1e-3 with a 4 ns step
cap, which moved the resonator ratio by 0.0001 and the offset by 0.005 mV and cut their time by 2.5 times.
The model bench derives its parameters from short block simulations in about 70 s a corner and runs the
model, 16 phases of 2^20 clocks for each SNDR figure, in about a minute. CI runs the two configurations side
by side and prints the time of each of its stages.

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
| `benches/` | ngspice decks of the rows, the logic's benches in `benches/logic/`, the model's block decks in `benches/model/`, and characterisation decks that no row holds in `benches/characterisation/`, each named after its bench |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `corners/` | Configurations outside the sign-off: the main job's and the crossed corners' |
| `layout/` | The Magic scripts that draw INT1 |
| `rtl/` | The logic, one block a file |
| `model/` | The real-number model and its Verilator testbench |
| `flow/` | The OpenROAD flow's configuration and constraints for the logic |
| `scripts/` | Netlisting, command benches, measurement, model runner and parameters, recording and plots |
| `tests/` | Unit tests, their cases, and the planted faults |
| `runs/` | Recorded sweeps, attempts and spectra |
| `doc/` | Datasheet, results, design review, design failures and plots |

## Open items

Everything of the specification that is not met or not built yet stands in `signoff/pending`, with its
figure and reason, and CI prints that list. See `doc/design_review.rst` for the review of the plan and
`doc/failures.md` for the design failures met so far.
