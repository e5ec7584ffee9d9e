# elmpa47

elmpa47 is a 46.7 to 46.9 GHz power amplifier macro for the transmitter of an automotive radar chip, in IHP SG13G2. Three CE/CB cascode stages of npn13G2 HBTs (pre-driver, driver and output) amplify a 50 ohm input to a 50 ohm output. The output stage is biased by a replica mirror whose reference comes from a 5-bit current DAC. At production test a SystemVerilog successive-approximation controller (rtl/elmpa47_ctrl.sv) sets the DAC code once, with a StrongARM comparator that compares the replica current against a reference current sourced into IREF. The radar then pulses the amplifier on for each chirp through EN.

```
               VCC             VCC                 VCCO
                |               |                   |
RFIN -[match_in]-[stage_pre]-[match_12]-[stage_drv]-[match_23]-[pa_out_core]-[match_out]- RFOUT
                  |    |          |    |                    |    |
                  +----+----------+----+--[cas_bias]        |    +-- sense replica --[trim_cmp]-- IREF
                       |               |                    |                           |
IBIAS --[bias_dac]-----+ fixed refs ---+    trimmed ref ----+                           |
           ^                                                                            |
           CODE[4:0], EN, TRIM, CMP_CLK  <---- elmpa47_ctrl (SystemVerilog) <---- CMP_OUT
```

## Results

Worst figure of each row over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and, where a row asks for it, 12 fixed-seed mismatch samples. Every figure comes from the schematic (no layout is drawn yet), from one run of `.ci/run` on a clean clone of commit a489365; the commits after it changed the pending list, documents, the Makefile's report target and a measurement script's file handling, not the cells or what the benches measure. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 46.8 GHz of the whole circuit after its own trim, transient | at least 12 | 25.887 | dB | tt | 25.887 | 25.887 | met on the schematic |
| Gain at 46.8 GHz of the whole circuit after its own trim, transient, every corner | at least 12 | 14.487 | dB | slow_hot | 14.487 | 30.776 | met on the schematic |
| S21, 46.7 to 46.9 GHz, trimmed bias | at least 12 | 16.044 | dB | slow_hot | 16.044 | 30.374 | met on the schematic |
| S11, 46.7 to 46.9 GHz, trimmed bias | at most -8 | -11.609 | dB | slow_hot | -25.613 | -11.609 | met on the schematic |
| Output P1dB at 46.8 GHz, 1 dB input steps | at least 5 | 6.177 | dBm | slow_hot | 6.177 | 9.712 | met on the schematic |
| Peak VCE of every CE HBT at full swing (BVCEO) | at most 1.6 | 1.0979 | V | slow_hot | 0.88135 | 1.0979 | met on the schematic |
| Peak VCE of every CB HBT at full swing (BVCBO minimum) | at most 3.8 | 2.9949 | V | fast_cold | 1.8325 | 2.9949 | met on the schematic |
| Rollett K, 1 to 100 GHz, trim codes 0 and 31 | at least 1 | 860.19 |  | fast_cold code=0 | 860.19 | 9315.6 | met on the schematic |
| abs(delta), 1 to 100 GHz, trim codes 0 and 31 | at most 1 | 0.7347 |  | fast_cold code=0 | 0.6382 | 0.7347 | met on the schematic |
| Output-stage collector current within 10% of settled after EN rises | at most 100 | 64.267 | ns | slow_cold | 20.544 | 64.267 | met on the schematic |
| Output-stage quiescent current error after trim | at most 6 | 6.609 | % | slow_cold | 0.016 | 6.609 | missed on the schematic |
| Output-stage quiescent current error after trim, mismatch samples | at most 6 |  | % |  |  |  | not measured |
| Output-stage quiescent current error before trim, reported only | no limit | 0.094 | % | tt | 0.094 | 20.245 | measured on the schematic (stretch) |
| DC power when on, both supplies | at most 120 | 109.19 | mW | tt | 109.19 | 109.19 | met on the schematic |
| RF-supply current in power-down at 125 C | at most 2 | 1.3848 | uA | fast_cold temp=125 | 0.27626 | 1.3848 | met on the schematic |
| s21_stretch | at least 15 | 25.677 | dB | tt | 25.677 | 25.677 | met on the schematic (stretch) |
| p1db_stretch | at least 8 | 9.598 | dBm | tt | 9.598 | 9.598 | met on the schematic (stretch) |
| abs(S21 of the model - S21 of the transistors) at 46.8 GHz, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Self-checking controller bench around the analog model, Icarus | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route and antenna violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| Real part of the driving-point impedance at every interstage parallel resonance, 1 to 100 GHz, codes 0 and 31 | at least 0 | 6.921 | ohm | slow_hot code=0 | 6.921 | 9.59 | met on the schematic |
| Untrimmed output current over eight times the replica current, less one, at code 16; budget 2.2% at the worst of 12 samples | no limit | -1.1906 | % | fast_cold sample 1 | -2.9268 | 5.5823 | measured on the schematic (stretch) |
| Largest gate-to-terminal voltage of any lv MOS, on, EN falling and power-down at 125 C | at most 1.32 | 1.5251 | V | fast_hot | 1.1373 | 1.5251 | missed on the schematic |
| Largest drain-source voltage of any conducting lv MOS, on, EN falling and power-down at 125 C | at most 1.32 | 1.4891 | V | slow_cold | 1.3735 | 1.4891 | missed on the schematic |
| Largest drain-source voltage of any lv MOS while off, on, EN falling and power-down at 125 C | at most 1.8 | 1.5656 | V | fast_cold | 1.3458 | 1.5656 | met on the schematic |
| Largest gate-to-terminal voltage of any lv MOS, power-down and EN rising | at most 1.32 | 1.7347 | V | fast_hot | 1.2943 | 1.7347 | missed on the schematic |
| Largest drain-source voltage of any conducting lv MOS, power-down and EN rising | at most 1.32 | 1.7135 | V | fast_cold | 1.4863 | 1.7135 | missed on the schematic |
| Largest drain-source voltage of any lv MOS while off, power-down and EN rising | at most 1.8 | 1.7347 | V | fast_hot | 1.3723 | 1.7347 | met on the schematic |
| Largest gate-to-terminal voltage of any lv MOS, the trim search | at most 1.32 | 1.7346 | V | fast_hot | 1.2941 | 1.7346 | missed on the schematic |
| Largest drain-source voltage of any conducting lv MOS, the trim search | at most 1.32 | 1.7136 | V | fast_cold | 1.4863 | 1.7136 | missed on the schematic |
| Largest drain-source voltage of any lv MOS while off, the trim search | at most 1.8 | 1.7346 | V | fast_hot | 1.3718 | 1.7346 | met on the schematic |

The mismatch row shows no figure because 13 of its 60 runs stopped in ngspice (most at the power-down operating point at fast_hot). Of the runs that finished, the worst is 12.3% at slow_cold, where the DAC runs out of range, and 4.8% at the other corners. The "Worst" column of a stretch row without a limit shows its first value, not a worst one.

The wake-up, power, trim and system benches run the whole macro as transistors, with the controller in d_cosim in the trim and system benches. The other rows of the locked limits (the model's agreement, the controller's own bench and its flow) have no bench yet and stand on the pending list, as do the drawn core and the planted faults.

The whole sign-off took 56 minutes on 8 cores (3,379 s for the spec check), most of it in the 65 trim runs (about 4.5 CPU minutes each) and the five compression runs (about 20 CPU minutes each at tt). It ends SIGNOFF OPEN once every unmet row is on the pending list.

## Running it

On a fresh machine with the tools below on PATH and the IHP kit under PDK_ROOT:

| Command | What it does |
|---|---|
| `make` | compiles the controller and the generated bench includes, runs the headline benches (sparams, power, wakeup, system) at tt and prints the table |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what it uses and calls `make test`.

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which CI prints. It also needs ngspice 45 with the XSPICE d_cosim model, Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 kit.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist cells/elmpa47.sp |
| rtl/ | the SAR controller and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and the includes they share |
| scripts/ | the HBT sizing tables, the measurement post scripts and the bench include generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | design review, design notes and the generated HBT tables |
