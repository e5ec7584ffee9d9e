# iq_trim_mismatch, attempt 2: 200 ohm of emitter ballast in every core unit

Attempt 1 found that sample 8's error is the output units against the replica units, and that the spread is in the HBTs' VBE (900 to 924 mV at tt) while the 100 ohm ballasts stay within 1%. A unit's current moves by its VBE error over the ballast drop plus Vt, so doubling the ballast from 100 ohm (156 mV at 1.56 mA) to 200 ohm (312 mV) should shrink the ratio error by (156 + 26) / (312 + 26), to about 0.54 of its value.

## Change

Every emitter ballast of pa_out_core (16 output, 4 replica, 1 reference unit) went from rppd w=4u l=1.28u to w=2u l=1.28u. The length stays, so the layout keeps its unit pitch. The narrower bar has half the area and so about 1.4 times the resistor mismatch, which is small next to the VBE term. No instance was added or removed, so every mismatch sample draws the same device values as before.

## Runs

    signoff sim signoff/elmpa47.toml trim --corner slow_hot --samples 12 -j 3 --out build/sim/re200_sh

This ran on the schematic core with the estimated port loads, before the extracted core went into the macro.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iq_error_pct | 0.165 | 1.481 | 1.508 | 0.128 | 0.852 | 1.091 | 0.073 | 3.582 | 0.954 | 0.238 | 0.487 | 1.72 |
| code_final | 21 | 21 | 20 | 22 | 20 | 18 | 18 | 23 | 22 | 18 | 20 | 24 |

Sample 8 went from 6.06% to 3.58% at slow_hot, close to the 0.54 expected. The core's own row on the extracted layout (`signoff run signoff/pa_out_core.toml`) went from 3.54% to 2.32% at its worst sample.

## Cost

The CE emitters sit 156 mV higher, so the CE collector-emitter voltage is that much lower. On the schematic at slow_hot, S21 fell from 15.73 to 13.95 dB and P1dB from 6.32 to 5.60 dBm (`signoff sim signoff/elmpa47.toml sparams --corner slow_hot` and `compression --corner slow_hot`). VCC less the output reference pin fell from 1.07 to 0.88 V at slow_cold (refpins bench), against 0.5 V.

## Result

Met. In the CI run on commit b0dbec9, with the extracted core and every other change of that commit, all 60 runs end and the worst is 2.91% at slow_cold sample 9. The macro gained instances in the same series of commits (enable and code filters, pull-up stack devices), and the kit draws mismatch instance by instance as the netlist is read, so sample 8 is no longer the draw that attempt 1 examined. It now reads 0.05 to 0.85%. The slow_hot run above, on the same draws as attempt 1, is the one that shows the effect of the ballast.
