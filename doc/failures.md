# Design failures

Each entry gives what failed, its cause and the fix. Every figure here comes from a schematic simulation,
a `signoff sim` run of the bench named beside it at the corner named, or of the whole modulator at tt
where no bench is named.

## Bias

The figures in this section come from the biasdc and startup benches at tt unless a corner is named.

- **Core current 20% high.** The rppd length came from a strong-inversion estimate, but the beta
  multiplier runs in weak inversion. The resistor was lengthened from 25 to 31 um.
- **IB2 at 0.35 of IB1 instead of 0.25.** A single 8 um device does not scale like the 2 um legs. Each IB2
  leg is now four 2 um devices in series.
- **Start-up pull-up drew 112 nA once running.** Three 0.15/20 um devices in series bring it to 43 nA at tt.
- **VCMI rose 70 mV under the switched load.** A 10 uA buffer tail brings this to 46 mV, which is still a
  first-cut figure.
- **VCMC settled in 2.5 us at the slow corner in slow mode.** Its decoupling capacitor went from 3.8 to 3 pF,
  which gives 1.5 us.
- **A start-up fault that was not caught.** With the start-up's kick device left unconnected, the core
  still started from leakage, in 1.2 us rather than 0.4 us at tt, so the startup row could not catch that
  fault. The planted fault is a clamp driven with the wrong polarity instead. The startup bench now also
  starts the core from its clamped state with the supply already up, which is the state that needs the
  start-up.

## Integration of the modulator

- **Integrators cleared while running.** The NAND of RUN and EN was named CLRB, so the clear switches
  closed exactly when the loop should run and the first whole-modulator run gave a constant bitstream.
  The NAND output is the clear itself, and its inverse is CLRB.
- **Whole-modulator runs took 6.9 s a clock at tt.** About 1,700 Newton iterations a clock on 329
  transistors, at the kit's 12 us per device and iteration. Whole-modulator decks relax reltol to 1e-3 and
  step by a twentieth of a clock, which gives about 3 s a clock.
- **Slow mode stopped with 'timestep too small' at a clock edge.** With twentieth-clock steps ngspice stopped
  at 34 us, at a rising clock edge, reporting the reference nodes. Decoupling the bench's reference and a
  larger iteration limit did not help. Capping the step at a fiftieth of a slow clock did.
- **The comparator's latch seemed to flip as the comparator reset.** In 3 of 283 slow-mode clocks at tt, BS
  changed at the rising clock edge. It was the simulator, not the circuit: the slow-mode decks capped the
  step at 20 ns, 21 of 260 rising edges after RUN fell inside one step of about 0.3 ns, and every flip was on
  such a step. Every whole-modulator deck now caps the step at 5 ns (a 25th of a fast clock), and the dc
  measurement fails when a step across a clock edge is longer than the 100 ps edge or when BS moves within
  2 ns of the rising edge that registers it. No clock phase was added.
- **DVDD drew up to 15 uA in power-down (pd and pd_powerup benches, `make leakage`).** With EN low and CLK
  held low the comparator clock was high, so the StrongARM stayed in its evaluation phase with its reset
  devices and its input pair off. The output that the last decision left low was held by leakage alone. Over
  tens of milliseconds it drifted to about 0.56 V and turned on the DVDD inverter that reads it. After
  100 ms asleep DVDD drew 1.31 uA at the fast corner, 15.1 uA at ff, 1.32 V, -40 C and 4.0 uA at tt,
  1.32 V, -40 C, while AVDD was unchanged. The first power-down bench had shown this node as 47 uA from DVDD
  with the clock low from the start. That bench was then changed to convert first and to read AVDD 3 us
  after EN fell, before the node had moved, and the circuit was left as it was. The comparator clock now
  comes from a NOR cell that holds it low while EN is low, so the StrongARM rests in reset with both outputs
  at AVDD. DVDD then draws 0.24 uA at the fast corner and 0.012 uA at ff, 1.32 V, -40 C, and the pd benches
  read both supplies after 100 ms asleep, from a latched decision and from a power-up with EN low.
- **INT1 settled in 55.5 ns at the slow corner, over the 55 ns row (settle bench, slow).** The beta multiplier gives 48% of its
  typical current at the slow corner, so the first OTA had 20 uA of slew per side there. The IB1 legs were
  widened by half, which gives about 30 uA per side at the slow corner and 38 ns.
- **The clear left 100 mV on x1 at the slow corner (settle bench, slow).** The amplifier is open-loop while the integrator is
  clear, and the 1 um output short (175 kOhm when cold) let its offset current build a differential
  voltage on Ci1, so the settle bench stepped by 0.4 V rather than 0.3 V. The output short is now a 20 um
  gate and the summing-node clamps are 4 um, and the settle bench prints the step from its start.
- **The stability bench found no operating point at the slow corner (stab bench, slow, fast mode).** After
  the IB1 legs were widened, ngspice's operating point at the slow corner failed at the bias core's gate
  line. A self-biased core also has a zero-current solution, which only the transient start-up leaves. The
  bench now sets its first guess near the running bias with a nodeset on the two mirror gates.

## Operating points and floating nodes

- **The whole-modulator decks reached their operating point only by ngspice's transient fallback at the slow
  corner (dc, wake, power).** Bisecting with 1 TOhm shunts over every node found the adder's top plates in
  the quantizer. In power-down VCMC is clamped to ground, and their reset switches conduct only through the
  PMOS half, which cannot pass ground, so only leakage defines the plates. At the slow corner that is about
  1 pS, the size of gmin. The decks now start both plates at ground with `.ic`, which is where power-down
  leaves them, and the operating point converges by gmin stepping at every corner. rshunt stays: without it
  a fast-mode wake from slow mode at the slow corner stopped with 'timestep too small' at VREFP about 1 us
  after EN rose.
- **The first integrator's own benches still need the transient fallback at the slow corner.** In the
  sign-off run with the first integrator extracted, the settle bench at the slow corner and two of five
  mismatch samples of the coef bench there found their operating point only through the transient
  fallback, and signoff notes it. Their figures are met. These benches start powered down like the
  modulator, with the amplifier's outputs held by leakage alone. A start given by `.ic` on any one of the
  outputs, the Cr top plates, the CMFB nodes or the Cs1 top plates let the settle deck converge by gmin
  stepping, so the operating point is marginal rather than held up by one node. It is not fixed yet.
- **A crossed-corner conversion stopped on 'timestep too small' (dc bench, ss MOS with bcs passives,
  1.08 V, -40 C, fast mode).** After the adder's top plates got their defined start, the run at this
  crossing stopped at 9.6 us, about 35 clocks after RUN, at VREFP. The same deck converted at this crossing
  before that change, with an error of 0.000024 FS, and converts at the other four crossings and at the
  locked corners. The cause is not found yet, and the case stands in signoff/pending.
- **The long-sleep wake cases at the slow corner did not force their nodes.** The transient fallback ignores
  `.ic`, so the forced-to-ground and forced-to-supply cases started from wherever the fallback left them.
  The wake bench now stops with an error unless every forced node starts at its forced level, which is how
  this was found. Cr's top plates are forced too, because the 0.3 um NMOS that joins them to the summing
  node cannot pass a level near the supply.
- **The stability bench found no operating point at the slow MOS, fast passives crossing (stab bench,
  crossed corners).** The start-up's supply node and, in fast mode, the switched legs' stack in the bias cell
  sit near AVDD held by leakage alone, which is below gmin when cold, and the fixed first guess on the mirror
  gates could not reach the running point there. The bench now starts those two nodes near AVDD as well and
  goes straight to gmin stepping (`noopiter`). Seeding every node of the cell from a start-up transient was
  tried first and failed at the locked slow corner.
- **Two amplifiers of the stability bench ran on ideal current sources.** They printed a transconductance
  and an open-loop gain that no row holds. Each was given a bias cell of its own, and three bias cells in one
  deck then found no operating point at the slow corner. The two amplifiers were removed, and the bench
  prints the transconductance of the first integrator's own input device, biased by the bias cell.

## Layout of the first integrator

- **Wire loads counted twice.** The ota, cmfb and tgate cells carried estimated wire loads, which the
  extracted first integrator would have added to its own, and which its LVS would have found only in the
  schematic. The loads moved out of the shared cells: INT2 carries its amplifier's and CMFB's port estimates
  at its own level.
- **Two grounds in a drawn block.** The first integrator's standard cells returned to DVSS, but the
  substrate of a drawn block joins every ground. They now return to AVSS, and the block has one ground.

## Logic in the whole-modulator decks

- **Icarus inside d_cosim stopped at every time step.** Without a time unit in the wrapper the shim stepped
  Icarus in seconds, and no output ever moved. The wrapper sets `timeunit 1ns`.
- **A second run in one ngspice session hung.** The wake bench ran its three starting states in one session
  with `alterparam` and `reset`, and with the logic in the deck the second run never started, because the
  Icarus simulation cannot be restarted inside one process. The wake bench is now a command that runs each
  state as its own ngspice process.
- **The logic made a conversion 2.5 times slower.** ngspice lowers trtol from 7 to 1 for the whole circuit
  once any XSPICE device is present, so the analog step control tightened everywhere. The decks with the
  logic set `xtrtol=7`, which keeps the step control of the decks without it. The tt fast-mode conversion
  took about 2.6 s a clock again, and gave the same error (0.000339 FS) as before.
- **EN rose on a clock edge.** The decks raised EN at exactly two clocks, where CLK also rises, so the
  synchroniser's first flop saw both edges at one instant. EN now rises a quarter of a clock later.

## Model parameters

- **The bias cell found no operating point inside the integrator decks at the slow corner.** The parameter
  decks first held the bias cell beside each integrator, and their operating points and DC sweeps failed
  there. The bias cell is now simulated alone first, and the integrator decks hold its output levels.
- **A 1 GH inductor on the floating summing nodes stopped the step transient at its first steps.** The
  inductor gives those nodes a DC path for the operating point. A 1 MH inductor does the same and lets the
  transient run.
- **An early swing sweep of INT1 failed at tt.** It stopped with 'the output never stopped following in the
  sweep', so no swing was found and the model bench failed, as it must. The sweep deck was changed while the
  derivation was being built, and the final version finds the swing at every corner (where the incremental
  gain falls to a tenth of the small-signal gain, in a unity-gain loop). Which change cured it was not
  recorded.
- **Output noise divided by c1 overstated the thermal noise about 14 times in power.** An integrator keeps
  only the charge that Cs1 and Cr hand over when their top-plate switches open, so the noise is now
  integrated at those plates in each phase and referred to the input, and INT1's output noise is counted at
  INT2's input instead.
- **With the redrawn INT1 extracted, the model's INT1 deck found no sampling-phase operating point at the
  slow corner.** Gmin and source stepping and the transient fallback all failed, with ngspice naming the
  amplifier's tail node, so the model and dc benches there gave no parameters. The schematic and the earlier
  layout had converged. The deck now sets rshunt to 1 TOhm before that analysis, which converges and adds no
  noise in the band.
- **The power-up bench stopped with 'timestep too small' at VREFP at the slow corner.** Its supplies ramp
  over 10 us while the reference is already up, and with steps of up to 100 us allowed across the ramp
  ngspice found no solution with the supply near 0.3 V. Breakpoints every 0.5 us through the ramp cured it.
- **The first power bench stopped in the gate-level build.** The routed netlist needs the kit's UDP file
  beside its cell models, and it was left out. It is now on the iverilog line.
- **The characterisation decks split from the OTA step deck stopped with 'TSTOP is invalid'.** Braces are
  not evaluated on a tran line inside a control block. Each deck now has its .tran line outside it.
- **The redrawn INT1 first settled slower than its schematic at the slow corner.** A few femtofarads on
  the gain-boost nodes cost about 3.5 ns and the Cs1 bottom plates about 2.5 ns. Both routes were shortened,
  and the block settles in 40.95 ns against 36.75 ns for the schematic.
- **The clamp-polarity fault no longer applied after the bias sheet was redrawn.** A patch is tied to the
  lines it edits. It was regenerated on the new sheet, and startup still catches it.
