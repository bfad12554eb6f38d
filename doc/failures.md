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
- **The comparator's latch can flip as the comparator resets.** In 3 of 283 slow-mode clocks at tt, BS
  changed at the rising clock edge. The tail and the precharge devices share CLKC, so for a moment both
  conduct while the winning side precharges, and the losing side can dip far enough to reset the latch. The
  DAC reads BS only in p2, after the next decision, so the loop is not affected, and the bitstream is read
  in the middle of p2 for the same reason. The fix, separate tail and precharge clocks, is listed in
  signoff/pending.
- **Power-down current of 47 uA from DVDD.** The first power-down bench held the clock low from the start.
  ngspice's operating point left the comparator's latch metastable at mid-supply, and the DAC gates drew
  crowbar current. The bench now converts for twelve clocks before it powers down, as the product does.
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
