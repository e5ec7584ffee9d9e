# iq_trim_mismatch, attempt 1: where sample 8's error comes from

Sample 8 is the one mismatch sample above the 6% limit, and the core's own replica row (core_ratio) reads about +3% for its sample 8. We took the remaining 3% to be an offset in the trim loop outside the core, so we measured each part of the loop on the macro with sample 8's own draw.

## Runs

Trim bench, 12 samples each:

    signoff sim signoff/elmpa47.toml trim --corner tt --samples 12 -j 2 --out build/sim/base_tt
    signoff sim signoff/elmpa47.toml trim --corner slow_hot --samples 12 -j 2 --out build/sim/base_sh

| Run | Untrimmed (mA) | code_final | Trimmed (mA) | iq_error_pct |
|---|---|---|---|---|
| tt, nominal | 26.55 | 11 | 24.94 | 0.24 |
| tt, sample 8 | 26.41 | 16 | 26.41 | 5.65 |
| slow_hot, nominal | 23.72 | 21 | 25.05 | 0.18 |
| slow_hot, sample 8 | 23.59 | 27 | 26.52 | 6.06 |

The other 11 slow_hot samples end between 0.16% and 2.5%. At tt, 6 of the 12 samples (3, 5, 6, 10, 11 and 12) gave no value. Their transient operating point stopped with "The temperature limiting function received NaN" and then "timestep too small", so iq_trim_mismatch has no tt figure in this state. Seed 3 stops the same way in the scratch deck described below.

The core's own row was run for comparison:

    signoff sim signoff/pa_out_core.toml ratio --corner tt,slow_hot --samples 12 -j 1 --out build/sim/core_ratio

Its sample 8 reads +2.80% at tt and +3.14% at slow_hot, and its worst sample is 3.54% (slow_hot sample 6).

Then we ran operating points on a scratch copy of the trim deck (outside the repository) at seeds 8 and nominal. It keeps every instance in the same order, so a seed gives the same draws as the bench, but the controller is replaced by fixed sources on the kit buffers and IREF is a 6.25 mA DC source. The copy reproduces the bench (26.4137 mA at tt, code 16, TRIM low, the same as the transient's first point, and 26.517 mA at slow_hot, code 27, against 26.516 mA trimmed). The replica current is the summed emitter current of the four steering devices, ihalf is the collector current of bias_dac's XQCH, and the output current is the VCCO current.

| TRIM high | tt s8, code 16 | tt nominal, code 11 | slow_hot s8, code 27 | slow_hot s8, code 28 | slow_hot nominal, code 21 |
|---|---|---|---|---|---|
| Output current (mA) | 26.414 | 24.941 | 26.517 | 26.770 | 25.046 |
| Replica current (mA) | 6.222 | 6.233 | 6.219 | 6.278 | 6.264 |
| Output over four replicas | +6.13% | +0.03% | +6.59% | +6.60% | -0.03% |
| ihalf (uA) | 41.12 | 40.21 | 40.62 | 40.61 | 39.54 |
| Summing node less reference node (mV) | 65.4 | 57.9 | 78.3 | 15.2 | 29.7 |
| Follower outputs, difference less the above (mV) | -6.23 | -0.96 | -8.68 | -7.18 | -0.72 |
| StrongARM inputs, inp less inn (mV) | 22.44 | 24.51 | 27.35 | 0.58 | 12.60 |

With TRIM low at tt and code 0 the ratio is +6.4821%, and with TRIM high it is +6.4815%, so the replica's operating point in trim mode moves the ratio by less than 0.001%.

The unit currents with TRIM low (tt code 16, slow_hot code 27) show where the ratio comes from:

| Units | tt | slow_hot |
|---|---|---|
| Output units 1 to 16, collector current | mean 1.654 mA, sigma 2.8% | mean 1.668 mA, sigma 3.0% |
| Replica units 1 to 4, against the output mean | -6.4%, -9.8%, -3.4%, -3.5% | -7.0%, -10.5%, -3.6%, -3.8% |

The same operating point at tt (code 16, TRIM low) for seeds 1, 2, 4, 7 and 9 gives a per-unit sigma of 2.1 to 3.6% and ratios of -2.15% to +0.89%.

At tt the unit VBE runs from 900 to 924 mV at about the same base voltage, while every emitter ballast is within 100.1 to 102.1 ohm, so the spread is in the HBTs.

## Result

No change was made, because the error is not in trim_cmp.

The comparator chain is off by about 0.2% of IREF in sample 8. Against the nominal sample, the follower pair adds -5 to -7 mV at the summing node and the divider -2.9 to -3.0 mV at the StrongARM input (about -7 mV at the summing node), which is 11 to 13 uA with the 1.0 to 1.15 kohm load. ihalf is 0.9 to 1.1 uA high. At tt the search ends on the nearest code, with the replica 28 uA below IREF. At slow_hot code 28 leaves the replica less ihalf 12 uA below IREF, which should keep the bit, but the chain leaves only 0.58 mV at the StrongARM and the bit was dropped. So the search ends one code low, on 27 (replica 31 uA below IREF). Code 28 would have given 26.77 mA, that is 7.08%.

The 5.65% and 6.06% are the ratio of the output units to the replica units in this draw, +6.1% and +6.6%, less 0.45% and 0.50% of code step. The core_ratio bench's sample 8 is not the same draw. The kit draws mismatch instance by instance as the netlist is read, and the core bench reads the extracted core alone, so the same seed gives other device values there. Its +2.8% says nothing about the macro's sample 8. A fix needs a change in pa_out_core (more replica units, or more emitter degeneration in every unit), not in trim_cmp.
