# Design failures

Each entry gives what failed, its cause and the fix.

## Bias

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
