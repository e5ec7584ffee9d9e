# iq_held_mismatch, attempt 2: base-current compensation of the output line

Attempt 1 left 3 of the 60 held samples outside 6%, all at slow_hot, at worst 7.35% (sample 3). At a held code every sample lost 4.0 to 4.8% from 27 C to slow_hot, 4.2% of it in pa_out_core's mirror: the reference is diode-connected, so the pin current also carries the bases of all 21 units, and the output stage is 16 / (1 + 21/beta) of the pin current.

## Change

bias_dac adds a current to the output line that follows those base currents. A sense npn (XQS, Nx=1) carries the current of a copy of the pre-driver's reference unit (XQSI, on the pre-driver's bias line), about 0.19 mA, an eighth of a core unit's density. Its base current comes through one PMOS diode (XMSD) and nothing else. A PMOS mirror of 1:3 takes it down a three-device stack and an NMOS mirror of 1:5 sinks the result from the output line's NMOS drains (dout), ahead of the 1:20 turn-around. The turn-around went from 1:22 back to 1:20, the fixed DAC units from 66 to 62, and the output line's gate bleed from 100 to 200 kohm. No instance of pa_out_core changed. Two saturated npn switches (cas_bias's XQSW and bias_dac's XQHS) became hv NMOS, because with the compensation in they stopped transients (design notes, cas_bias).

## Sizing runs

npn13G2 Nx=1 alone in ngspice, collector held, base swept (hbt_typ, hbt_wcs, hbt_bcs at -40, 27 and 125 C). Beta at 0.2 mA and 0.9 V against beta at 1.5625 mA and 0.6 V (a core unit's):

| Sense bias | Ratio over the nine cases |
|---|---|
| 0.2 mA, VCE 0.9 V | 1.416 to 1.466 |
| 0.2 mA, VCE 1.2 V | 1.426 to 1.533 |
| 0.2 mA, VCE 1.5 V | 1.66 to 7.60 (avalanche) |
| 0.3 mA, VCE 0.9 V | 1.386 to 1.423 |

The sense collector therefore sits 2 kohm below VCC, near 0.8 V collector-emitter. In the macro the core's units run hotter and at 0.6 V, and a scratch operating-point deck on the held bench's slow_hot netlist (zero-volt sources on the pin, the sense base and the compensation sink) read the sense device's beta at 1.72 times the units'. With 11 copies and 1:22 the compensation was 77% of the base currents, with 15 copies and 1:20 it is 95% at 27 and at 125 C, and 87% at -40 C. At VCC 2.5 V the held current of the nominal slow die then moves +0.03% to 125 C and -0.21% to -40 C.

## Runs

Each cut ran the held bench with 12 samples at every corner (`signoff sim signoff/elmpa47.toml held -j 6`, extracted core). Drift is the held current against the current at the test conditions, over a corner's samples and both VDD ends.

| Cut | Worst | slow_hot drift | fast_hot drift | Trimmed codes |
|---|---|---|---|---|
| before (CI on commit 3452e5b) | 7.35%, slow_hot sample 3 | -4.0 to -4.8% | not read | not read |
| 15 copies, 1:20, 66 units, 100 kohm bleed | 6.24%, fast_hot sample 10 | -1.68 to -0.64% | +2.36 to +4.30% | 9 to 21 |
| same, 500 kohm bleed | 6.16%, fast_hot sample 10 | -1.95 to -0.91% | +1.90 to +3.74% | 4 to 17 |
| same, 60 units | 5.79%, fast_hot sample 10 | -2.01 to -0.91% | +1.89 to +3.70% | 10 to 23 |
| 200 kohm bleed, 62 units | 5.21%, fast_hot sample 10 | -1.84 to -0.82% | +2.06 to +3.91% | 10 to 22 |
| with a MIM on the sense copy's base and wire loads on the new nodes | 6.39%, fast_hot sample 10 | -1.86 to -0.81% | +2.05 to +3.93% | 10 to 23 |
| with hv NMOS switches | 6.09%, fast_hot sample 10 | not read | not read | not read |
| with the gain split 3 x 5 (taken; CI, below) | 6.34%, fast_hot sample 10 | -1.75 to -0.28% | +2.52 to +4.50% | 9 to 21 |

Each added instance moves the mismatch draws of every later device, the comparator's among them, so the trim error of a sample at 27 C changes from cut to cut (fast_hot sample 10: +2.1% to +2.6% in the cuts above, +1.8% in CI). The worst figure follows that draw as much as the design.

The 500 kohm bleed was not taken: the power bench read 2.43 uA from VCC at fast_cold and 125 C, 1 us after EN fell, against the 2 uA row, because the mirror gate line rose that slowly. At 200 kohm it reads 1.79 uA.

`.ci/run` on a clean clone of commit 4d69807 (the cut with 15 PMOS copies) stopped the system bench at fast_cold and two fast_hot trim draws with timestep too small, and its held row was not read. `.ci/run` on a clean clone of commit 2ac356d (extracted core): exit 0, iq_held_mismatch 6.337% at fast_hot sample 10, the only one of the 60 samples outside 6%. The nominal die reads at most 4.45% (fast_hot). Trimmed at 27 C, sample 10 read 25.44 mA on code 18, and held at 125 C and VCC 2.75 V it read 26.58 mA (VDD 1.32 V) and 26.14 mA (VDD 1.08 V).

## Result

Missed: 6.34% at fast_hot sample 10, 1 of 60 samples outside. The beta term is gone, and slow_hot went from the worst corner to within 3.53%.

## What is left

The beta term is gone at slow_hot. What remains of the held drift, from the scratch deck at fast (ff, bcs), code 9, is in bias_dac and not in the core:

| Term | fast, 27 to 125 C or VCC 2.5 to 2.75 V |
|---|---|
| output line, NMOS units against the IBIAS diode, while dout rises 67 mV (DIBL by its size, not isolated) | +1.16% |
| turn-around, XM1O's drain-source follows VCC | +1.3% for +0.25 V (-0.94% at 2.25 V) |
| gate bleed at 100 kohm, following VSG | +0.85%, and about +0.4% at 200 kohm (interpolated, not run) |

In the same deck, equal widths for the IBIAS diode and the output units took the fast drift from +1.86% to +1.68%, and XMDO and XM1O at twice the length took the VCC term from 1.26% to 0.79% over 2.25 to 2.75 V, at four times the gate area on the mirror's gate line. Neither was taken.
