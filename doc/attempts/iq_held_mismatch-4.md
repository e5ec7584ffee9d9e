# iq_held_mismatch, attempt 4: a hold line that does not follow VCC, an enable cascode below the tap

After attempt 2 the worst held sample was fast_hot sample 10 at 6.34% (CI run on commit 2ac356d). Read at every crossing of -40, 27 and 125 C with both ends of VCC and VDD, the same draw reached 6.26% at 125 C, VCC 2.75 V and VDD 1.32 V on the fast process, and tt and ss draws reached 5.75% and 5.19% there, a crossing that the held bench's own corners never read.

## Where the drift came from

Operating points of the held bench's netlists (CI on 2ac356d), nominal die at its trimmed code (ff 15, ss 17, tt 16), with zero-volt sources in the output line (XQCO's collector), the output pin (iref_out) and the compensation sink:

| Term, ff | Output line | Pin | Output stage |
|---|---|---|---|
| 27 to 125 C, VCC 2.5 V, VDD 1.2 V | +3.0% (compensation +1.9%, DAC +1.1%) | +3.5% | +2.15% |
| VCC 2.25 to 2.75 V, 27 C | +0.09% | +1.39% | +1.25% |
| VDD 1.08 to 1.32 V, 27 C, VCC 2.5 V | +0.64% | +0.57% | +0.57% |

- **VCC.** The hold line sat VBE and a resistor drop below VCC, and the drop followed the chain current, so XM1O's drain-source voltage went from 0.472 to 0.563 V between VCC 2.25 and 2.75 V, on a PMOS whose current rises about 14% a volt there (XM1O alone, ff). The output line did not move. The same term read +1.5% at tt and +1.95% at ss.
- **VDD.** XQCOE's base was on the enable line. Once VDD less its VBE passed the tap's cascode it took over and lifted dout, 0.492 to 0.546 V.
- **Temperature.** dout rises 0.7 mV/K (the tap falls 0.6 mV/K, XQCO's VBE 1.2 mV/K). In a DAC deck alone (diode and 78 units, drains held) the units follow their drains by about 1% per 100 mV from 0.4 to 1 V at ss and ff. At 0.5 V their ratio to the diode moves +0.29% (ff) and -0.22% (ss) from 27 to 125 C, and at 0.3 V -3.8% (ff) and -5.5% (ss). That, and not a temperature coefficient of the unit-to-diode ratio, is why attempt 3's 0.3 V drains lost slow_hot.

## Change

- **Hold follower.** XQHD takes its base from a tap 0.43 of the way down the output line's 200 kohm gate bleed (XRYOT 165 um, XRYOB 219 um), and the 28.9 um resistor under its emitter is gone. The hold line then sits 0.43 VSG(XMDO) and a VBE below VCC, whatever VCC is. In power-down the tap is at VCC, as the diode's base was.
- **Enable cascode.** XQCOE takes 0.85 VDD from a 100 kohm divider on the enable line (XRCOT, XRCOB), so it stays below XQCO at every corner and VDD. It still lifts the drains by 0.1 to 0.3 V as EN rises. The other three lines keep their enable cascodes on VDD.

## Runs

The held bench now also reads every crossing of -40, 27 and 125 C, VCC 2.25 and 2.75 V, VDD 1.08 and 1.32 V on the corner's process (rows iq_held_cross and iq_held_cross_mismatch).

Operating points as above, nominal die, drift against the test conditions over the 12 crossings:

| Process | Before | With the change |
|---|---|---|
| ff | -1.46 to +3.90% | -0.86 to +2.13% |
| ss | -1.18 to +2.03% | -0.61 to +0.40% |
| tt | -1.39 to +3.18% | -0.69 to +1.37% |

Left in the change: 0.4 to 0.6% over VCC, because XMMO's gate-source voltage falls 24 mV as its drain-source voltage rises (L 0.13 um), and the temperature term of dout and of the compensation at ff.

Held bench, 12 samples at every corner, on the working tree (`signoff sim signoff/elmpa47.toml held --samples 12 -j 7`, extracted core):

| Corner | Worst of the held row | Worst of the crossings | Drift over the crossings |
|---|---|---|---|
| tt | 2.57% | 3.66%, sample 3 | -1.14 to +2.11% |
| slow_cold | 3.89%, sample 3 | as slow_hot | as slow_hot |
| slow_hot | 2.98%, sample 3 | 3.89%, sample 3 | -0.98 to +1.01% |
| fast_cold | 3.26%, sample 3 | as fast_hot | as fast_hot |
| fast_hot | 4.94%, sample 10 | 4.94%, sample 10 | -1.34 to +2.93% |

The added instances moved the mismatch draws: sample 10 now trims 2.45% high at 27 C (1.8% in the CI run on 2ac356d), and rises 2.43% at 125 C, VCC 2.75 V and VDD 1.32 V.

`.ci/run` on a clean clone of commit 67b3deb, with an empty HOME and ../shared beside it: exit 0 in 942 s, and the held rows read the same figures as the working tree. iq_held_mismatch 4.939% and iq_held_cross_mismatch 4.939% (fast_hot sample 10, 25.61 mA at the test conditions on code 19, 26.23 mA at 125 C, VCC 2.75 V and VDD 1.32 V); iq_held and iq_held_cross 2.457% on the nominal die. Three earlier CI runs with the same bias_dac failed on other rows: on bac82b9 trim tt sample 9 stopped in the power-down operating point at every wake-up setting, and the model bench lost a printed figure in its log; on 4bbfb02 slow_cold trim sample 4 stopped in the search at every wake-up setting; on e0dc4c8 fast_hot trim sample 7 ended on code 0, because the new draws put the comparator's offset above the 18 mV that a kept bit leaves. Those were answered in scripts/trim.py, scripts/model.py and trim_cmp's latch (design notes), and did not touch the held figures.

## Result

Met: 4.94% at worst, on the held row and on every crossing.

Later, with cas_bias's reference share and the hold line sunk by IBIAS copies (commit b468e48), the draws moved again: `.ci/run` on a clean clone of b468e48 read 3.883% on both held mismatch rows (fast_hot sample 10, trimmed 2.48% high at 27 C).
