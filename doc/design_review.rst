Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below was worked
as a concrete failing case. The table gives the fix and the test or run that covers it now. Findings R9
and R10 came from a second reading of the plan, R11 to R14 from a review of the first cut as built, and
R15 to R21 from a review of the release as a design review would read it. R24 came from power-down at
the crossings of supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop equations with an ideal comparator give 58.5 dB SQNR at -6 dBFS near fBW/5 by the plan's
       analysis (58.4 dB at the ends of the coefficient tolerance), short of the 60 dB model rows. The model
       gives 58.66 dB for the ideal loop, and 58.29 and 58.44 dB at coef_scale 0.75 and 1.25.
     - high
     - None within a single-bit second-order loop at OSR 32. The rows stay at 60 dB, and the circuits may
       cost at most 0.3 dB. A multi-bit quantizer is the way past it.
     - The model bench prints the ideal loop's SQNR (ideal_fast_db, ideal_slow_db) beside the model's at
       every corner and coefficient end. Three attempts with the freedom that the specification leaves
       (``make sndr-attempts``: the notch within its tolerance, the input frequency near fBW/5, the adder's
       coefficients) are recorded under runs/. The rows sndr_fast and sndr_slow stay in signoff/pending with
       the best figure, and the project's rows model_loss_fast and model_loss_slow hold the circuits' cost to
       0.3 dB.
   * - R2
     - INT1 misses 55 ns at the slow corner when a DAC step first kicks its output the wrong way.
     - high
     - INT1 is sized for at least 230 uS and 30 uA of slew per side at the slow corner.
     - The settle row at every corner, with a 2 FS step and the phases from clkgen.
   * - R3
     - Mid-rail switches have a dead band at the slow corner, and the comparator's input pair starts near
       threshold when its common mode is 0.6 V.
     - high
     - Every switch that transfers charge on a mid-rail node is sized for at most 10 kOhm over 0.45 to 0.75 V
       at the slow corner (the input switch is a 20 um transmission gate at 7 kOhm). The adder's 12.5 and
       50 fF plates are the exception: their 4 and 8 um gates give time constants under 1 ns, which settle
       within p1, and the adder only has to give the sign of its sum. The adder resets the comparator side
       to VCMC of about 0.9 V.
     - ``make sweeps`` records switch on-resistance and comparator decision time at the slow corner under
       runs/. The convert_corners row at the slow corner.
   * - R4
     - Logic state survives power-down, so RUN and VALID can rise early at the next wake-up.
     - high
     - EN low resets every flop asynchronously. The integrators are held clear unless both RUN and EN are
       high.
     - The logic_reset row (Icarus, every flop unknown, EN low with the clock held low). The logic_bench
       row's cases of a clock stopped 0.2 ns before or after EN falls and half a clock before it, and EN
       pulses shorter than a clock. The clear gating in int1 and int2 is exercised by every whole-modulator
       bench, whose RUN now comes from the logic.
   * - R5
     - A speed change while running can collapse the bias, and a start-up kicked by the EN edge never
       restarts it.
     - medium
     - SLOW is latched at EN's rise. The bias legs are switched in their drains, and the start-up senses the
       zero-current state.
     - The startup row from the zero-current state with mismatch, and the wake rows, each entered from the
       other speed at every corner.
   * - R6
     - The phase timeline was worked at one corner and left out the latch-to-DAC delay.
     - medium
     - Gaps are set at the slow corner, and the window counts the later of the delayed phase and the DAC
       driver.
     - The settle bench prints the window it measures from clkgen's phases beside the settling time, at
       every corner.
   * - R7
     - Whole-modulator transients cost more CPU time than one CI run allows if the logic is simulated as
       transistors.
     - medium
     - The logic joins whole-circuit runs through d_cosim. Seconds per clock are measured and recorded.
     - ``make seconds`` runs 20 clocks of the whole netlist. CI prints the time of each stage.
   * - R8
     - Thermal noise was quoted at 27 C with nominal capacitors. At the fast corner the plan's hand estimate
       gives 72.2 dB.
     - low
     - The fast-corner figure is quoted, and other errors must stay 74 dB below the signal there.
     - The model bench prints thermal_snr_fast_db and thermal_snr_slow_db at every corner, from the noise
       that ``scripts/model_params.py`` integrates from .noise of the sampling and integrating phases (an
       estimate, as ngspice has no periodic noise analysis): 74.9 dB at tt, 73.9 dB at the fast corner and
       75.8 dB at the slow corner, in fast mode.
       The model carries that noise as seeded Gaussian samples.
   * - R9
     - The wake bench started from a short sleep, with the floating OTA outputs, summing nodes and CMFB
       nodes still near their working voltages. After a long sleep they leak to a rail, and the common-mode
       charge on Ci1 can leave the PMOS pair off.
     - high
     - The clear state holds the summing nodes at VCMI and shorts the outputs, so both the differential and
       the common-mode charge are set at each wake-up.
     - The wake bench runs three cases at every corner: a short sleep after converting in the other speed,
       and a long sleep with every floating node forced to ground and then to the supply. The row takes the
       slowest.
   * - R10
     - DATA has no stated width or code. A positive overload gives +32768, which a 16-bit two's complement
       word reads as -32768.
     - medium
     - DATA is a 17-bit two's complement word with +/-32768 as full scale.
     - The logic_bench row: all-ones and all-zeros bitstreams on BS give exactly +32768 and -32768.
   * - R11
     - BS changes 0.17 ns (fast corner) to 1.6 ns (slow corner, small inputs) after CLK falls, and the dc
       measurement read it in the middle of the low phase, where no CLK edge of the logic can. A
       falling-edge flop would take the new bit on some clocks and the old one on others, and one wrong
       bit at the sinc3 kernel's peak moves DATA by about 4.7% of full scale.
     - high
     - The logic registers BS at CLK's rising edge, half a clock from either change. The dc measurement
       reads each decision at the rising edge that follows it and fails when BS moves within 2 ns of that
       edge.
     - The dc bench at every corner (``scripts/measure.py``, with tests of a bit read at the right edge, a
       late bit, and a bit that moves just before or after the edge). The dc bench's figure is the mean of
       the bits that the logic registered, and it fails if one differs from the waveform at its edge. The
       logic bench drives BS 0.17 to 1.6 ns after CLK falls. The flow rows time BS as launched by CLK's
       falling edge, 0.17 to 2 ns after it.
   * - R12
     - The comparator reset race that stood in the open list was a simulator artifact. Slow-mode decks
       capped the step at 20 ns, so some rising edges fell inside one step of about 0.3 ns, and every
       latch flip was on such a step.
     - medium
     - Every whole-modulator deck (dc, wake, power) caps the step at 5 ns or a 25th of a clock, whichever
       is less. The dc measurement fails when a step across a clock edge after RUN is longer than the
       100 ps edge. The open item is withdrawn and no clock phase was added.
     - convert (both speeds), wake_slow and power_slow rerun with the new cap. The test of a coarse step
       across an edge in ``tests/test_measure.py``.
   * - R13
     - The cells inside INT1 (ota, cmfb, tgate) carried estimated wire loads, which the extracted INT1
       would count twice and which LVS would find in the schematic alone.
     - high
     - The shared cells carry no wire loads. INT2 carries the estimates of its amplifier's and CMFB's
       ports at its own level, and the drawn INT1 has only what extraction finds. INT1's schematic also
       returns its standard cells to AVSS, because the drawn block's substrate joins the two grounds.
     - LVS of int1 in ``signoff/int1.toml``. Every bench that holds INT1 simulates its extracted netlist.
   * - R14
     - The dc, settle and wake decks reached their operating point only through ngspice's transient
       fallback at some corners, and the whole-modulator decks carried rshunt=1e12 against 'timestep too
       small'.
     - low
     - The adder's top plates in the quantizer float in power-down, because their PMOS reset switches cannot
       pass the clamped VCMC of 0 V, and at the slow corner their leakage is below gmin. The decks start them
       at ground with ``.ic``, so every operating point converges by gmin or source stepping. rshunt stays,
       because a fast-mode wake from slow mode at the slow corner still stopped on 'timestep too small'
       without it. The wake bench fails unless every node it forces starts at its forced level. The
       integrator benches (settle, coef) still reach their operating point through the fallback at the slow
       corner, which stays open.
     - signoff's notes on the dc, settle and wake benches in every run (none on dc and wake since the fix),
       and the wake bench's own check of its forced nodes at every corner.
   * - R15
     - Every leaf schematic was a grid of devices joined by labels (bias.sch had 266 labels and no wire).
       Exported as a picture, the OTA was a lattice of identical symbols, so its topology could not be
       reviewed.
     - medium
     - Each of the six cells is drawn as its circuit, signal from left to right and supplies at top and
       bottom, with wires for the signal path and local nets and labels only for supplies, ports and nets
       that leave the sheet.
     - ``make schematic-match`` compares each cell's netlist with netgen against the cell before the
       redraw (runs/schematic_match.txt). The OTA's picture is in the datasheet (``make schematic-png``).
   * - R16
     - The INT1 layout held a general row placer and channel router. Every finger group extracted as its
       own device (396 against about 100 in the schematic), which doubled the time of every whole-modulator
       run, and Cs1P and Cs1N sat 2 and 9 rows from the array's centre.
     - medium
     - The layout scripts place each device at a named position and draw each net, with the input quad,
       the interdigitated pairs and the common-centroid array written out, in 1,266 lines against 1,990.
       Each schematic device is one kit device with its fingers unless a matching pattern splits it, and
       every P capacitor has its N twin at the same distance from the centre. Magic still writes one device
       a finger, so the extracted block holds 155 transistors against 116 in its schematic, and a clock of
       the whole modulator costs 1.25 times the schematic's rather than 1.87 times. The OTA shrank from
       99 x 113 um to 43 x 62 um and the block from 35,796 to 23,891 um2.
     - DRC, LVS, extraction, the settle row and the layout fault in ``signoff/int1.toml``. Seconds per
       clock in runs/seconds_per_clock.txt.
   * - R17
     - The power rows counted no logic, because the decimator ran in Icarus and drew nothing.
     - medium
     - The power bench routes the logic with the stock flow, simulates the routed netlist converting a
       -6 dBFS bitstream of the mode for 2048 clocks, reads the activity into OpenSTA with the routed
       parasitics at the corner's Liberty, and adds that power to the analog figure. Clock gates on the
       decimator's comb and the wake counter cut the logic's power by 29% (0.139 to 0.099 mW in fast mode
       at tt), since most of it was clock.
     - power_fast and power_slow, which print the analog and logic parts beside their sum.
   * - R18
     - INT2's settling window was counted to p1's fall, while the comparator fires at the comparator
       clock's rise, a gate earlier. No row held INT2's settling.
     - low
     - The parameter derivation counts INT2's window to the comparator clock's rise. The project's row
       settle2 holds INT2's settling, on the largest step that x2 takes in the loop (x1 at half of full
       scale), to 55 ns at every corner.
     - settle2 at every corner. The window test in ``tests/test_model_params.py``.
   * - R19
     - A capacitor count is written in about nine places (the SPICE levels, the array script, and device
       lines copied into benches), so a ratio change can miss a bench.
     - low
     - Not fixed yet. The parameter derivation already reads every ratio from the netlists that it
       simulates (the extracted INT1, ``spice/int2.spice`` and ``spice/quantizer.spice``). The stability
       bench breaks each loop at the amplifier's outputs, which the integrator subcircuits do not expose,
       and the integrator benches load their outputs with copies of the next stage's capacitors.
     - Listed in signoff/pending.
   * - R20
     - SLOW changed between EN's rise and the reset's release passed to SLOWQ while EN was high, although
       the datasheet says that a change of SLOW with EN high does nothing until the next wake-up.
     - low
     - The speed is held by a latch that EN's rise closes. While EN is low it passes SLOW to the bias.
     - The logic bench's case of SLOW toggled before the release (the earlier logic fails it), and every
       case that changes SLOW while EN is high.
   * - R21
     - A clean clone's CI took 73 minutes on a slower machine of the same kind and failed without a figure
       out of its limit, because the project's commands killed a dc deck after 2,100 s and a wake case
       after 720 s.
     - high for CI
     - No command of the project holds a time limit. Work is bounded by clocks and samples, and signoff's
       minutes leave room for a machine three times slower than the one that measured the run.
     - A clean clone's CI run, whose time stands in the README.
   * - R24
     - With CLK held low in power-down the StrongARM kept evaluating, so a latch input drifted to mid-supply
       and DVDD drew 15 uA cold.
     - high
     - EN holds the StrongARM in reset.
     - pd_dvdd, pd_dvdd_powerup, ``make leakage``.
