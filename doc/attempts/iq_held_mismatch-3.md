# iq_held_mismatch, attempt 3: the output line's cascode base on the pre-driver's bias line

After attempt 2 the worst held sample was fast_hot sample 10 at 6.34% (CI run on commit 2ac356d). At fast_hot the held current rose 2.5 to 4.5% from the test conditions. In an operating-point deck on the held bench's fast netlist (ff, bcs, code 13) the output line rose 1.2% from 27 to 125 C at VCC 2.5 V while the DAC units' drains (dout) rose 67 mV, since dout sits a VBE below cas_bias's 0.7 tap and that tap falls only 0.47 mV/K.

## Change, not taken

bias_dac's output-line cascode XQCO took its base from the pre-driver's bias line (iref_pre), which sits a VBE and 0.28 V of ballast above ground. dout then sits near 0.3 V with almost no temperature coefficient. Its enable-line cascode XQCOE took 0.7 VDD from a 100 kohm divider on the enable line, so that it stays below the other one at every corner. Nothing else changed.

## Runs

Operating points on the held bench's fast_hot netlist of the CI run on 2ac356d, code 13, nominal die:

| Condition | Before | With the change |
|---|---|---|
| dout at 27 and 125 C, VCC 2.5 V | 0.493 and 0.562 V | 0.304 and 0.320 V |
| 27 to 125 C, VCC 2.5 V | +2.25% | -0.28% |
| 27 C and 2.5 V to 125 C, 2.75 V, VDD 1.32 V | +4.00% | +2.02% |
| 27 to -40 C, VCC 2.5 V | -0.96% | -0.09% |

The held bench, 12 samples at every corner, on the working tree with the change (`signoff sim signoff/elmpa47.toml held -j 3`, extracted core):

| Corner | Drift from the test conditions | Worst |
|---|---|---|
| tt | 0.00 to +0.12% | 2.86% |
| slow_cold | -0.92 to +0.77% | 3.64% |
| slow_hot | -6.69 to -3.87% | 7.82%, sample 7 |
| fast_cold | +0.22 to +1.80% | 3.40% |
| fast_hot | +0.10 to +2.87% | 4.17% |

Four of the 60 samples missed, all at slow_hot.

## Why it misses

The same operating-point deck on the slow netlist (ss, wcs, code 17) read dout flat at 0.32 V and the output current 3.3% lower at 125 C than at 27 C, at VCC 2.5 V. With the tap, the same die moved 0.2% (code 16, the deck of attempt 2). The ratio of the DAC's units to the IBIAS diode has a temperature coefficient of its own that differs between ss and ff. The rising drains cancelled it at ss and doubled it at ff, so a drain voltage that follows neither corner moves the miss from fast_hot to slow_hot. A base line halfway between the two would leave about -2.6% at slow_hot and +2.4% at fast_hot (interpolated, not run), each before the VCC term of the turn-around (-0.94% at 2.25 V, +1.3% at 2.75 V) and the 2.5 to 2.8% of trim error that the mismatch samples show at 27 C.

## Result

Missed: 7.82% at slow_hot sample 7 with the change, against 6.34% without it, so the change was not taken. The analysis does not show the row out of reach. What is left to try is a DAC whose units and diode are the same device with the same degeneration, the ratio set by count alone, together with a turn-around whose drain-source voltage does not follow VCC.
