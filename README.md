# elmpa47

elmpa47 is a 46.7 to 46.9 GHz power amplifier macro for the transmitter of an automotive radar chip, in IHP SG13G2. Three CE/CB cascode stages of npn13G2 HBTs (pre-driver, driver and output) amplify a 50 ohm input to a 50 ohm output. The output stage is biased by a mirror from a diode-connected reference unit whose current comes from a 5-bit current DAC, and four replica units beside it sense what the 16 output units draw. At production test a SystemVerilog successive-approximation controller (rtl/elmpa47_ctrl.sv) sets the DAC code once, with a StrongARM comparator that compares the replica current against a reference current sourced into IREF. The radar then pulses the amplifier on for each chirp through EN.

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

## Drawn core

pa_out_core is drawn by layout/pa_out_core.py: the kit's PCells (npn13G2, rppd, cap_cmim, lv MOS, taps and via stacks), written one at a time by KLayout and placed and wired with gdstk. The 16 output units, the four replica units and the reference unit are identical unit cells in three rows of seven, with the replica and reference units in the middle row on the array's centroid. The reference unit keeps a CB with every terminal on ground, so its surroundings match the others'. The CB base networks, the bus capacitor and the enable switch sit below the array and in the space under the replica row. `make` writes build/gds/pa_out_core.gds and prints the feed lengths.

![pa_out_core](doc/pa_out_core.png)

| Figure | Value | From |
|---|---|---|
| Area | 49,784 um2 (196 x 254 um) | `signoff run signoff/pa_out_core.toml` in the CI run below |
| DRC (kit KLayout deck) and LVS (Magic and Netgen) | clean, match | the same run |
| Input and output feed, effective length of the drawn mesh | 62.1 and 60.3 um | layout/pa_out_core.py |
| Input and output feed, mean drawn path to the output units | 155.2 and 151.2 um | layout/pa_out_core.py |

Every macro bench simulates the extracted core (the `[[cell]]` layout key in signoff/elmpa47.toml). Magic extracts capacitance only, so the feed inductance is modelled in cells/elmpa47.sp by two coil_q15 lines of 0.55 pH/um over the effective lengths (34 and 33 pH), and match_23 and match_out are tuned with them. `make review-r12` on commit b0dbec9 gave S21 of 22.1 and 23.3 dB at tt and 19.7 and 13.9 dB at slow_hot with both lines at 0.5 and 1.5 times their value (25.7 and 17.4 dB at their value). The layout labels every unit's inner nets with the schematic's names, so the benches' probes find them in the extracted netlist.

## Model and controller

model/elmpa47.va is an OpenVAF model of the macro: gain against trim code, AM-AM compression, the enable transient, and the replica current against code with the comparator's decision. The model bench (scripts/model.py, bench `model`) takes its parameters from short block runs of the transistors at each corner and compares its S21 at 46.8 GHz with the transistors' (row model_s21). `make model-sweeps` gives the full compression, trim-code and wake-up curves from the model at every corner. The controller, rtl/elmpa47_ctrl.sv, runs around a real-valued SystemVerilog copy of the model's replica and comparator in a self-checking Icarus bench with a reset test (bench `logic`), and through the kit's OpenROAD flow (bench `flow`, flow/). The datasheet, doc/datasheet.md, has the ports, modes, trim timing, every figure with its source, the areas and the plots.

## Results

Worst figure of each row over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and, where a row asks for it, 12 fixed-seed mismatch samples at each. The figures come from one run of `.ci/run` on a clean clone of commit b468e48 with an empty HOME and ../shared beside it (exit 0, 1,090 s, SIGNOFF OPEN for elmpa47, SIGNOFF PASS for pa_out_core). Every macro row comes from the macro with pa_out_core's extracted netlist and the schematics of the other cells ("extracted core" below; signoff's own line says "on the schematic" for these). The model row compares the model, with parameters from block runs of that same netlist, against it. The logic rows come from the controller's RTL in Icarus, and the flow rows from the routed controller. The core's own row comes from its extracted layout alone. Rows that are not met stand in signoff/pending with their reasons. Later commits change documents only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 46.8 GHz of the whole circuit after its own trim, transient | at least 12 | 26.223 | dB | tt | 26.223 | 26.223 | met, extracted core |
| Gain at 46.8 GHz of the whole circuit after its own trim, transient, every corner | at least 12 | 17.68 | dB | slow_hot | 17.68 | 26.223 | met, extracted core |
| S21, 46.7 to 46.9 GHz, trimmed bias | at least 12 | 17.321 | dB | fast_hot | 17.321 | 25.767 | met, extracted core |
| S11, 46.7 to 46.9 GHz, trimmed bias | at most -8 | -11.89 | dB | slow_hot | -25.612 | -11.89 | met, extracted core |
| Output P1dB at 46.8 GHz, 1 dB input steps | at least 5 | 6.343 | dBm | slow_hot | 6.343 | 11.345 | met, extracted core |
| Peak VCE of every CE HBT at full swing (BVCEO) | at most 1.6 | 1.0742 | V | slow_hot | 0.84534 | 1.0742 | met, extracted core |
| Peak VCE of every CB HBT at full swing (BVCBO minimum) | at most 3.8 | 3.5418 | V | fast_cold | 2.5228 | 3.5418 | met, extracted core |
| Rollett K, 1 to 100 GHz, trim codes 0 and 31 | at least 1 | 1683.9 |  | fast_cold code=31 | 1683.9 | 9043 | met, extracted core |
| abs(delta), 1 to 100 GHz, trim codes 0 and 31 | at most 1 | 0.8963 |  | slow_cold code=0 | 0.8656 | 0.8963 | met, extracted core |
| Output-stage collector current within 10% of settled after EN rises | at most 100 | 75.91 | ns | slow_cold | 27.282 | 75.91 | met, extracted core |
| Output-stage quiescent current error after trim | at most 6 | 0.612 | % | slow_cold | 0.112 | 0.612 | met, extracted core |
| Output-stage quiescent current error after trim, mismatch samples | at most 6 | 3.018 | % | slow_cold sample 2 | 0.081 | 3.018 | met, extracted core |
| Output-stage quiescent current error before trim, reported only | no limit | 0.708 | % | tt | 0.587 | 3.526 | measured, extracted core (stretch) |
| DC power when on, both supplies | at most 120 | 118.4 | mW | tt | 118.4 | 118.4 | met, extracted core |
| RF-supply current in power-down at 125 C | at most 2 | 1.7418 | uA | fast_cold temp=125 | 0.77474 | 1.7418 | met, extracted core |
| Least phase margin of every bias feedback loop (cascode-bias regulator, beta-helper mirrors), trim codes 0 and 31 | at least 45 | 62.93 | deg | slow_hot code=31 | 62.93 | 67.54 | met, extracted core |
| Output-stage current and cascode bias within 10% of settled, time after the end of a 1 us VCC ramp with EN high | at most 100 | 0 | ns | tt | 0 | 0 | met, extracted core |
| s21_stretch | at least 15 | 25.767 | dB | tt | 25.767 | 25.767 | met, extracted core (stretch) |
| p1db_stretch | at least 8 | 9.522 | dBm | tt | 9.522 | 9.522 | met, extracted core (stretch) |
| abs(S21 of the model - S21 of the transistors) at 46.8 GHz, same corner | at most 0.5 | 0.003 | dB | fast_hot | 0.001 | 0.003 | met, model against extracted core |
| Self-checking controller bench around the analog model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, RTL |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, RTL |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 13.38 | ns | tt | 13.38 | 13.38 | met, routed controller |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.126 | ns | tt | 0.126 | 0.126 | met, routed controller |
| Detailed-route and antenna violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met, routed controller |
| Real part of the driving-point impedance at every interstage parallel resonance, 1 to 100 GHz, codes 0 and 31 | at least 0 | 6.96 | ohm | slow_hot code=31 | 6.96 | 9.683 | met, extracted core |
| Gain of the lowest compression level against the same bench's ac gain at 46.8 GHz, magnitude | at most 0.2 | 0.01 | dB | slow_hot | 0.004 | 0.01 | met, extracted core |
| Largest gate-to-terminal voltage of any lv MOS, on, EN falling and power-down at 125 C | at most 1.32 | 1.3316 | V | fast_hot | 1.2205 | 1.3316 | missed, extracted core |
| Largest drain-source voltage of any conducting lv MOS, on, EN falling and power-down at 125 C | at most 1.32 | 1.3853 | V | slow_cold | 1.2195 | 1.3853 | missed, extracted core |
| Largest drain-source voltage of any lv MOS while off, on, EN falling and power-down at 125 C | at most 1.8 | 1.5356 | V | fast_cold | 1.3167 | 1.5356 | met, extracted core |
| Largest gate-to-terminal voltage of any lv MOS, power-down and EN rising | at most 1.32 | 1.5499 | V | slow_cold | 1.2198 | 1.5499 | missed, extracted core |
| Largest drain-source voltage of any conducting lv MOS, power-down and EN rising | at most 1.32 | 1.5325 | V | slow_cold | 1.3023 | 1.5325 | missed, extracted core |
| Largest drain-source voltage of any lv MOS while off, power-down and EN rising | at most 1.8 | 1.5314 | V | slow_cold | 1.2198 | 1.5314 | met, extracted core |
| Largest gate-to-terminal voltage of any lv MOS, the trim search | at most 1.32 | 1.5465 | V | slow_cold | 1.2457 | 1.5465 | missed, extracted core |
| Largest drain-source voltage of any conducting lv MOS, the trim search | at most 1.32 | 1.5292 | V | slow_cold | 1.3074 | 1.5292 | missed, extracted core |
| Largest drain-source voltage of any lv MOS while off, the trim search | at most 1.8 | 1.5283 | V | slow_cold | 1.2457 | 1.5283 | met, extracted core |
| Output-stage quiescent current error at the code found at 27 C, VCC 2.5 V and VDD 1.2 V, held at the corner's temperature and VCC with VDD at the corner's value and at the other end of its range | at most 6 | 2.315 | % | fast_hot | 0.204 | 2.315 | met, extracted core |
| The same, mismatch samples | at most 6 | 3.883 | % | fast_hot sample 10 | 0.045 | 3.883 | met, extracted core |
| Output-stage quiescent current error at the code found at 27 C, VCC 2.5 V and VDD 1.2 V, held at every crossing of -40, 27 and 125 C, VCC 2.25 and 2.75 V and VDD 1.08 and 1.32 V, on the corner's process | at most 6 | 2.315 | % | fast_cold | 0.824 | 2.315 | met, extracted core |
| The same, mismatch samples | at most 6 | 3.883 | % | fast_cold sample 10 | 0.467 | 3.883 | met, extracted core |
| Output-stage current 100 ns after a code step of 16 to 24 and back, against its operating point at the new code (the comparator strobes 100 ns after a trial bit is set) | at most 0.25 | 0.12069 | % | slow_hot | 0.064917 | 0.12069 | met, extracted core |
| Least of VCC less each mirror reference pin (output, pre-driver, driver) at codes 0, 16 and 31, for bias_dac's PMOS turn-around to stay saturated | at least 0.5 | 0.85038 | V | slow_cold | 0.85038 | 1.5643 | met, extracted core |
| Peak collector current per output-stage emitter after EN rises, codes 0 and 31 | at most 3 | 2.0075 | mA | slow_cold code=31 | 1.2845 | 2.0075 | met, extracted core |
| Output-stage collector current within 10% of settled after EN rises, codes 0 and 31 | at most 100 | 78.192 | ns | slow_cold code=0 | 25.532 | 78.192 | met, extracted core |
| MOS instances in the macro's cells that are not sg13_lv (the specification names sg13_lv MOS for bias, enable and trim) | at most 0 | 0 |  | tt | 0 | 0 | met, cell netlists (scripts/devices.py) |

The core alone, on its extracted layout (signoff/pa_out_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| abs(output-unit current over the replica current scaled by the unit count, less one), core alone, code-16 reference, trim-mode voltages | at most 4 | 2.3151 | % | slow_hot sample 6 | 0.00015033 | 2.3151 | met on the extracted layout |

The trim bench runs production test as the chip sees it. The macro starts in power-down, the controller raises EN and TRIM at trim_start and searches, and a second deck with the same circuit and draw then reads the output-stage current at code 10000 and at the searched code from operating points, which give the two trim rows. All 65 trim runs end. Eight of them stopped with timestep too small at the first setting and ended at a later one: five in the wake-up (pre-driver CE) and three in the power-down operating point, two of which ended with noopiter and one with gmin 1e-11; scripts/trim.py picks the next setting by where the log says the run stopped (design notes, Benches). The worst trimmed error is 3.02% (slow_cold sample 2), and the final codes run from 14 to 19 at tt, 15 to 21 at slow_cold and slow_hot, 14 to 19 at fast_cold and 12 to 17 at fast_hot (15, 17, 17, 15 and 13 for the nominal die). A code step of 16 to 24 and back settles to within 0.12% of its operating point 100 ns after the step, when the comparator strobes (codestep bench, slow_hot), and codes 0 and 31 wake within 78.2 ns (slow_cold, code 0). The replica match comes from 200 ohm of emitter ballast in every core unit (doc/attempts/iq_trim_mismatch-2.md).

Production test runs the search once, at 27 C with VCC 2.5 V and VDD 1.2 V, and the code is then held over the whole range. The held bench repeats that on settled operating points, with the controller's rule on the comparator's inputs, and reads the output-stage current with the code held at each corner's temperature and VCC, with VDD at the corner's value and at the other end of its range, and at every crossing of -40, 27 and 125 C, VCC 2.25 and 2.75 V and VDD 1.08 and 1.32 V on the corner's process. pa_out_core's diode-connected reference also feeds the bases of the other 20 units, so bias_dac adds a current that follows those base currents to its output line. Its hold line stands a fixed part of the output mirror's gate-source voltage and a VBE below VCC, so the turn-around does not follow VCC, and the output line's enable cascode stays below the tap's cascode at every VDD (design notes, bias_dac). Over the crossings the held current moves -1.37 to +2.74% from the test conditions on the fast process, -1.07 to +0.76% on the slow one and -1.21 to +1.97% at tt, over all 12 samples of each. The worst sample reads 3.88%: fast_hot sample 10, trimmed 2.48% high at 27 C and read at 125 C, VCC 2.75 V and VDD 1.32 V (doc/attempts/iq_held_mismatch-4.md for the repair). The held bench runs at gmin 1e-11 (design notes, Benches).

No lv MOS whose nodes are all driven passes the kit's 1.65 V rating at the locked corners. The largest lv figures, 1.55 V gate to terminal and 1.53 V conducting drain-source at slow_cold against our 1.32 V design rule, are on trim_cmp's interface switch xp_sw, whose drain is on vsw, in the wakeup bench and, since the search starts in power-down, in the trim bench too. vsw floats in power-down, so xp_sw's stress there, and on the EN edge that starts from it, is set by leakage and is not known. In the benches the configuration's 1 pA/V shunt sets it. The "Worst" column of a stretch row without a limit shows its first value, not a worst one.

## CPU time

Minutes of run time of every bench run in the CI run above, fault runs included, as `make cputime` prints them after `make test` in .ci/run:

| Configuration | Bench | Runs | Longest | Sum |
|---|---|---|---|---|
| elmpa47 | codestep | 5 | 0.24 | 0.88 |
| elmpa47 | compression | 5 | 3.36 | 13.13 |
| elmpa47 | devices | 1 | 0.00 | 0.00 |
| elmpa47 | flow | 1 | 1.14 | 1.14 |
| elmpa47 | held | 65 | 0.54 | 24.67 |
| elmpa47 | logic | 2 | 0.03 | 0.06 |
| elmpa47 | loops | 10 | 0.11 | 0.82 |
| elmpa47 | model | 5 | 1.77 | 8.63 |
| elmpa47 | power | 10 | 0.36 | 2.86 |
| elmpa47 | refpins | 5 | 0.16 | 0.58 |
| elmpa47 | sparams | 15 | 0.34 | 3.62 |
| elmpa47 | stability | 10 | 0.43 | 2.45 |
| elmpa47 | startup | 5 | 0.11 | 0.49 |
| elmpa47 | system | 5 | 0.90 | 3.79 |
| elmpa47 | trim | 65 | 3.68 | 51.93 |
| elmpa47 | wakeup | 15 | 1.25 | 15.22 |
| pa_out_core | ratio | 60 | 0.01 | 0.42 |
| all benches | | | | 130.69 |
| whole commands, CPU | | | | 131.30 |

A deck's row is ngspice's own run time, which is wall-clock time; the command benches (model, trim, logic, flow) print none, so their rows are the time between signoff starting the command and its log's last write. The budget figure is the CPU time that the operating system charged to each whole `signoff run` (user and system time of every child): 130.50 CPU minutes for elmpa47 and 0.80 for pa_out_core, 131.3 in all, against the budget of 150. The machine ran nothing else during this run. It is faster than the one of the 2ac356d run: the compression bench, whose decks did not change, took 13.1 minutes against 17.1 there and 32.9 in the 3452e5b run, so on those machines this commit would take about 171 and 330 CPU minutes, estimated and not run. The held bench, which also reads every crossing, takes 24.7 of the 131 minutes, and the trim bench 51.9. On 2 cores the same work would take about 1.1 hours, estimated from the CPU time and not run.

| Commit | Machine | Whole commands, CPU minutes | Wall time |
|---|---|---|---|
| faa8add | 8 cores, idle | 102.1 | 892 s |
| 6cbef3b | 8 cores, idle | 123.4 | 1,056 s |
| 54d9522 | 8 cores, idle | 128.2 | 1,075 s |
| 4a60132 | 8 cores, a `make` of four benches running for the first 12 minutes | 248.3 (compression 50.5, trim 76.4, wakeup 40.2, system 31.4, model 29.3 minutes of run time) | 2,269 s |
| d5fdf50 | 8 cores, idle | 237.9 (trim 63.9, compression 36.2, wakeup 32.4, held 32.0, model 23.5, system 20.0) | 2,064 s |
| 3452e5b | 8 cores, idle | 264.0 (trim 103.2, compression 32.9, wakeup 30.3, held 29.0, model 21.3, system 16.9) | 2,230 s |
| 2ac356d | 8 cores, idle, about twice as fast as the 3452e5b run's | 146.2 (trim 63.0, compression 17.1, wakeup 15.7, held 15.7, model 11.6, system 6.8) | 1,229 s |
| 67b3deb | 8 cores, idle, about 1.5 times as fast as the 2ac356d run's | 113.6 (trim 41.8, held 22.9, wakeup 12.2, compression 11.6, model 8.1, system 4.3) | 942 s |
| b468e48 | 8 cores, idle, about 1.3 times as fast as the 2ac356d run's | 131.3 (trim 51.9, held 24.7, wakeup 15.2, compression 13.1, model 8.6, system 3.8) | 1,090 s |
| 3fb824e | 8 cores, idle, CI=true; about 1.1 times as fast as the 2ac356d run's | 159.9 (trim 62.3, held 31.9, wakeup 17.1, compression 15.3, model 11.9, system 5.6) | 1,310 s |

The runs from 4a60132 to 3452e5b ran on a machine that the review of the built design found 1.4 to 1.7 times slower than those before, and they are above the 150 CPU minute budget. The runs on 2ac356d, 67b3deb and b468e48 are under it only because their machines are faster, and the run on 3fb824e, whose benches read the same figures as b468e48's, is over it at 159.9 CPU minutes, so the budget stays open.

## Running it

On a fresh machine with the tools below on PATH and the IHP kit under PDK_ROOT, two commands do everything: `make` for the main job and `make test` for the tests. Both first create build/venv from requirements.txt (pinned versions) and run every recipe, and the benches' post scripts, with it first on PATH, so no Python package has to be installed by hand.

| Command | What it does |
|---|---|
| `make` | sets up build/venv, builds the model, the controller, the generated bench includes and the core's GDS, runs the headline benches (sparams, power, wakeup, system) at tt and prints the table |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in signoff/ |
| `make flow` | runs the controller through the kit's OpenROAD flow into build/flow and prints its worst setup and hold slack at the slow and fast corners and its route and antenna violations |
| `make logic` | runs the controller's Icarus benches and the check of the model's SystemVerilog copy against the Verilog-A model into build/logic |
| `make model-sweeps` | runs the model bench at the five corners, then the full compression, trim-code and wake-up sweeps from the model at each (build/model-sweeps) |
| `make plots` | the datasheet's plots in doc/: the model sweeps, and sparams, wakeup and trim at tt (and slow_hot) with their records written; needs matplotlib, which CI does not install |

`.ci/run` installs the Debian packages it uses (make, python3-venv, rsync), checks that the tools below are there, calls `make test` and then `make cputime`, which prints the CPU minutes of each bench and their sum.

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which CI prints. It also needs ngspice 45 with the XSPICE d_cosim model, Icarus Verilog, KLayout, Magic and Netgen, OpenROAD-flow-scripts (FLOW_HOME) with Yosys and OpenROAD, OpenVAF, Python 3 with venv (numpy, pytest and gdstk come from requirements.txt), and the IHP SG13G2 kit.

Longer runs are make targets whose results are recorded in doc/design_review.rst: `review-r4` (IREF in quarter-LSB steps), `review-r7` (compression level length), `review-r12` (S21 against the feed inductance), `review-crossed` (crossed corners, configuration review/crossed.toml) and `layout-png` (the picture above).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist cells/elmpa47.sp |
| layout/ | the core's layout script and the PCell writer it runs |
| rtl/ | the SAR controller and its d_cosim wrapper |
| model/ | the Verilog-A model of the macro and the SystemVerilog copy of its replica and comparator |
| flow/ | the controller's OpenROAD flow configuration and constraints |
| benches/ | ngspice decks, one a bench, the includes they share, and the controller's Icarus benches |
| scripts/ | the HBT sizing tables, measurement post scripts, the stress and loop-break generators, the model, logic, flow and device-set benches, the datasheet's plots, CPU accounting |
| signoff/ | the two configurations, the locked limits and the pending list |
| review/ | the crossed-corner configuration |
| tests/ | tests of the scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, attempt records, the generated HBT tables, the layout picture and the datasheet's plots |
