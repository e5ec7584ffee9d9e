# iq_held_mismatch, attempt 1: bias_dac's cascode bases off the enable line

The held bench finds the code at 27 C, VCC 2.5 V and VDD 1.2 V by the controller's rule on settled operating points, then reads the output-stage current with that code at the corner's temperature and VCC, with VDD at either end. Before this attempt the nominal die read 7.09% at slow_cold and the samples up to 9.67% (slow_cold sample 2), 21 of 60 outside 6%. The cause was VDD: bias_dac's npn cascodes had their bases on the enable line, so the output units sat at VDD - VBE less 0.1 V of degeneration, 0.13 V drain-source at VDD 1.08 V and -40 C, out of saturation.

## Change

Each of bias_dac's four lines got a second npn cascode whose base is cas_bias's 0.7 divider tap, a VBE-referenced node that does not depend on VDD. The NMOS drains sit at the higher of the two bases less VBE, near 0.5 V at every corner. The enable-line cascodes stay, because the tap comes up with cas_bias 20 to 45 ns after EN and a gate bus that rose over drains at 0 V lifted itself by 0.1 V when they rose (20% overshoot of the output stage). The bits switch at the foot of their degeneration, because the old pass switches left bit gates charged high after such a lift. No instance of pa_out_core changed.

## Runs

`.ci/run` on a clean clone of commit d5fdf50 (schematic cells with the extracted core; held bench, nominal and 12 samples at every corner). The current moves 0.4% over VDD at tt. The nominal die reads at most 4.16% (slow_hot). Three samples at slow_hot miss:

| slow_hot sample | Code | 27 C, 2.5 V, 1.2 V | 125 C, 2.25 V, 1.08 V | 125 C, 2.25 V, 1.32 V | Figure |
|---|---|---|---|---|---|
| nominal | 14 | 25.06 mA | 23.96 mA | 24.03 mA | 4.16% |
| 2 | 10 | 24.42 mA | 23.45 mA | 23.46 mA | 6.19% |
| 3 | 9 | 24.22 mA | 23.16 mA | 23.24 mA | 7.35% |
| 7 | 11 | 24.48 mA | 23.47 mA | 23.51 mA | 6.11% |

The 27 C column is the operating point at the found code and the test conditions, which the bench prints as a note.

## Why it still misses

Every sample loses 4.0 to 4.8% from 27 C to slow_hot, whatever its trim. A scratch operating-point deck of the nominal slow die at code 14 split that into bias_dac's NMOS ratio (+0.5%), its PMOS turn-around (-0.6%) and pa_out_core's mirror (-4.2%), with a 0 V source in series with the core's reference pin (the deck ran before the enable-line pair and the foot switches went in, and neither touches the core). The core's reference is diode-connected, so its pin current also feeds the bases of the 16 output and 4 replica units: the output current is 16 / (1 + 21/beta) of the pin current. The mirror ratio went from 14.80 at 27 C to 14.18 at 125 C, so beta at wcs fell from about 260 to 160. The trim cannot see this, because it sets the replica, which shares the bus and the loss. On top of it the replica's own mismatch leaves the samples between -3.1% and +2.3% at 27 C, and the three draws trimmed 2.1 to 3.1% low end beyond 6%.

## Result

Missed: 7.35% at slow_hot sample 3, 3 of 60 samples outside. The rest of the drift is in the core, not in bias_dac. What could take it out, not tried: a beta helper in the core's reference (removed by R11, because it lifts the pin by a VBE and leaves the turn-around 0.3 V at slow_cold), a current into the pin that follows the core's base current (a sensing HBT at the core's density costs about 1.6 mA), or a production-test temperature nearer the middle of the range.
