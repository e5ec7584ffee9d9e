# elmpa47 datasheet

elmpa47 is a 46.7 to 46.9 GHz power amplifier macro for an automotive radar transmitter in IHP SG13G2. Three CE/CB cascode stages of npn13G2 HBTs (pre-driver, driver, output) take a 50 ohm input to a 50 ohm output. The output stage is a drawn core (pa_out_core) of 16 output units, four sense-replica units and a mirror reference unit; its quiescent current is set by a 5-bit current DAC (bias_dac), which a SystemVerilog successive-approximation controller (elmpa47_ctrl) trims once at production test against a reference current on IREF, through a StrongARM comparator (trim_cmp). The radar then pulses the amplifier on for each chirp through EN.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | in | RF | 50 ohm input, AC-coupled |
| RFOUT | out | RF | 50 ohm output, AC-coupled, DC path to ground through the output match's shunt coil |
| VCC | supply | 2.25 to 2.75 V | pre-driver, driver, cascode bias, bias mirrors, trim interface |
| VCCO | supply | 2.25 to 2.75 V | output-stage collectors |
| VDD | supply | 1.08 to 1.32 V | control: DAC switches, comparator, enable |
| GND | supply | | ground and substrate |
| EN | in | VDD | high: amplifier on |
| TRIM | in | VDD | high: the sense replica is steered onto IREF |
| CODE[4:0] | in | VDD | bias DAC code, binary weighted |
| CMP_CLK | in | VDD | comparator strobe |
| CMP_OUT | out | VDD | comparator decision, high while the replica less half an LSB is below IREF |
| IREF | in | VCC | production-test reference, 6.25 mA sourced into the pin only while TRIM is high, open otherwise; at balance the pin sits near VCC (2.51 V at tt, VCC 2.5 V); the trim bench's tester source is clamped at VCC with a 15 mV knee, and the pin read up to 20 mV above VCC there |
| IBIAS | in | | 20 uA from the chip's bias generator, sourced into the pin. The trimmed output-stage current follows IBIAS in proportion, so IBIAS must hold constant over temperature and supply once the code is trimmed; every figure here assumes exactly 20 uA (an ideal source in each bench) |

The controller, elmpa47_ctrl (rtl/elmpa47_ctrl.sv), is a separate digital block:

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous reset, active low |
| trim_start | in | starts a search |
| pa_on | in | EN outside a search |
| cmp | in | from CMP_OUT |
| code_load, code_in[4:0] | in | loads a stored code while no search runs |
| code[4:0], en, trim, cmp_clk | out | to CODE[4:0], EN, TRIM, CMP_CLK |
| done | out | high from the end of a search until the next trim_start |

## Modes

| Mode | EN | TRIM | What runs |
|---|---|---|---|
| Power-down | 0 | 0 | under 2 uA from VCC at 125 C; bias bus and DAC pulled low |
| On (chirp) | 1 | 0 | all stages at the stored code; the replica current goes to VCC |
| Trim | 1 | 1 | the replica current is compared with IREF, one bit at a time |

## Trim sequence

IREF is 6.25 mA, a quarter of the 25 mA output-stage target (four replica units against 16 output units). The comparator takes a 40 uA half-LSB current from its reference side, so the search ends on the nearest code.

| Clock (50 MHz) | Time | Event |
|---|---|---|
| 0 | 0 | trim_start seen: en and trim high, code 10000, done low |
| 1 to 16 | 20 to 320 ns | the PA wakes from power-down and the bias settles: within 10% of the operating-point current 76 ns after EN at the trimmed code and 78 ns at code 0 at worst (slow_cold) |
| 24, 32, 40, 48 | 480 to 960 ns | bits 4 to 1 decided, each after cmp_clk has been high for the two clocks before; the trial bit is kept while cmp is high, and the next bit is set |
| 56 | 1.12 us | bit 0 decided: trim low, done high, en follows pa_on |

Each trial code settles well inside its bit slot: 100 ns after a code step of 16 to 24 and back, when the comparator strobes, the output-stage current is within 0.12% of its operating point at the new code (codestep bench, slow_hot), against an LSB of about 1.3%.

Outside a search en follows pa_on within a clock, the code holds, and code_load loads code_in; code_load is ignored during a search. The logic bench checks each of these (benches/ctrl_tb.sv).

Production test runs the search once, at 27 C with VCC at 2.5 V and VDD at 1.2 V. The code is then held: the controller keeps it, or the chip loads a stored copy through code_load, and the amplifier runs on it over the whole supply and temperature range. pa_out_core's mirror reference is diode-connected, so its pin current also carries the bases of the other 20 units, and bias_dac adds a current to its output line that follows those base currents. It comes from a sense npn at an eighth of a core unit's density, whose beta is 1.42 to 1.47 times a unit's at every corner and temperature. bias_dac's hold line stands a fixed part of the output mirror's gate-source voltage and a VBE below VCC, so the turn-around's drain-source voltage does not follow VCC, and the output line's enable cascode sits on 0.85 VDD, below the tap's cascode at every VDD, so the DAC's drains do not follow VDD. The trim bench runs the production-test sequence on the transistors at every corner and mismatch sample: the macro starts in power-down, the controller raises EN and TRIM, and the trimmed current is the operating point at the code that the search ends on. The held bench repeats production test on settled operating points (the controller's rule on the comparator's inputs at the test conditions) and then reads the current at each corner's temperature and VCC with VDD at either end, and at every crossing of -40, 27 and 125 C, VCC 2.25 and 2.75 V and VDD 1.08 and 1.32 V on the corner's process. In the CI run on commit b468e48 (transistors, extracted core) the held current moves -1.37 to +2.74% from the test conditions over the crossings on the fast process, -1.07 to +0.76% on the slow one and -1.21 to +1.97% at tt, over all 12 samples of each. The nominal die stays within 2.32% and every sample within 3.88% (fast_hot sample 10, trimmed 2.48% high at 27 C, at 125 C, VCC 2.75 V and VDD 1.32 V).

The search from power-down at tt (the trim bench on the cells of commit b468e48 with its record written, `signoff sim signoff/elmpa47.toml trim --corner tt --at plot=1` in `make plots`; transistors, extracted core): 16, 8, 12, 14, 15, ending on code 15 at 24.88 mA on the operating point.

![trim search](trim.png)

## Performance

Worst figure of each row over the five corners (tt: tt, typ, VCC 2.5 V, VDD 1.2 V, 27 C; slow_cold: ss, wcs, 2.25 V, 1.08 V, -40 C; slow_hot: ss, wcs, 2.25 V, 1.08 V, 125 C; fast_cold: ff, bcs, 2.75 V, 1.32 V, -40 C; fast_hot: ff, bcs, 2.75 V, 1.32 V, 125 C) and, where the row asks, 12 fixed-seed mismatch samples at each. Source: "extracted core" is the macro with pa_out_core's extracted netlist and the schematics of the other blocks; "model" is model/elmpa47.va with parameters from that corner's block runs; "RTL" is the controller in Icarus; "flow" is the routed controller. Every figure comes from `.ci/run` on a clean clone of commit b468e48 unless the row says otherwise.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain at 46.8 GHz after the macro's own trim, transient | at least 12 dB | 17.68 dB (26.22 at tt) | slow_hot | extracted core |
| S21, 46.7 to 46.9 GHz | at least 12 dB | 17.32 dB (25.77 at tt) | fast_hot | extracted core |
| S11, 46.7 to 46.9 GHz | at most -8 dB | -11.89 dB | slow_hot | extracted core |
| Output P1dB at 46.8 GHz | at least 5 dBm | 6.34 dBm (9.52 at tt) | slow_hot | extracted core |
| Peak VCE, CE / CB HBTs at full swing | at most 1.6 / 3.8 V | 1.07 / 3.54 V | slow_hot / fast_cold | extracted core |
| Rollett K, 1 to 100 GHz, codes 0 and 31 | above 1 | 1684 | fast_cold, code 31 | extracted core |
| abs(delta), 1 to 100 GHz, codes 0 and 31 | below 1 | 0.896 | slow_cold, code 0 | extracted core |
| Interstage resonance, real part of the driving-point impedance | at least 0 ohm | 6.96 ohm | slow_hot, code 31 | extracted core |
| Wake-up: output-stage current within 10% after EN | at most 100 ns | 75.9 ns | slow_cold | extracted core |
| Same, codes 0 and 31 | at most 100 ns | 78.2 ns | slow_cold, code 0 | extracted core |
| Peak current per output emitter after EN, codes 0 and 31 | at most 3 mA | 2.01 mA | slow_cold, code 31 | extracted core |
| Quiescent current error after trim, search from power-down, operating point at the searched code | at most 6% | 0.61% | slow_cold | extracted core |
| Same, 12 mismatch samples a corner | at most 6% | 3.02% | slow_cold, sample 2 | extracted core |
| Current 100 ns after a code step of 16 to 24 and back, against its operating point | at most 0.25% | 0.12% | slow_hot | extracted core |
| Quiescent current error before trim | reported | 3.53% (0.71% at tt) | | extracted core |
| Quiescent current error with the code found at 27 C, VCC 2.5 V, VDD 1.2 V held, VDD at either end | at most 6% | 2.32% | fast_hot | extracted core |
| Same, 12 mismatch samples a corner | at most 6% | 3.88% | fast_hot, sample 10 | extracted core |
| Same code held at every crossing of -40, 27, 125 C, VCC 2.25, 2.75 V, VDD 1.08, 1.32 V | at most 6% | 2.32% | fast process | extracted core |
| Same, 12 mismatch samples a corner | at most 6% | 3.88% | fast process, sample 10 | extracted core |
| DC power when on | at most 120 mW at tt | 118.40 mW | tt | extracted core |
| VCC current in power-down at 125 C | at most 2 uA | 1.74 uA | fast corner | extracted core |
| Phase margin of every bias loop, codes 0 and 31 | at least 45 deg | 62.9 deg | slow_hot, code 31 | extracted core |
| Start-up after a 1 us VCC ramp with EN high | at most 100 ns | 0 ns | every corner | extracted core |
| Mirror reference headroom to VCC | at least 0.5 V | 0.85 V | slow_cold | extracted core |
| Tone gain against ac gain | at most 0.2 dB | 0.01 dB | slow_hot | extracted core |
| lv MOS gate to any terminal, on, EN falling and power-down | at most 1.32 V | 1.332 V, missed | fast_hot | extracted core |
| lv MOS drain-source conducting, same | at most 1.32 V | 1.385 V, missed | slow_cold | extracted core |
| lv MOS drain-source off, same | at most 1.8 V | 1.536 V | fast_cold | extracted core |
| lv MOS gate to any terminal, power-down and EN rising | at most 1.32 V | 1.550 V, missed | slow_cold | extracted core |
| lv MOS drain-source conducting, same | at most 1.32 V | 1.533 V, missed | slow_cold | extracted core |
| lv MOS drain-source off, same | at most 1.8 V | 1.531 V | slow_cold | extracted core |
| lv MOS gate to any terminal, trim search from power-down | at most 1.32 V | 1.547 V, missed | slow_cold | extracted core |
| lv MOS drain-source conducting, same | at most 1.32 V | 1.529 V, missed | slow_cold | extracted core |
| lv MOS drain-source off, same | at most 1.8 V | 1.528 V | slow_cold | extracted core |
| Replica against output units, core alone, 12 samples a corner | at most 4% | 2.32% | slow_hot, sample 6 | extracted layout of pa_out_core |
| MOS instances outside sg13_lv in the macro's cells | 0 | 0 | | cell netlists |
| abs(S21 of the model - S21 of the transistors) at 46.8 GHz | at most 0.5 dB | 0.003 dB | fast_hot | model against extracted core |
| Controller bench failures (311 searches and sequencing) | 0 | 0 | | RTL around the model's SystemVerilog copy |
| Unknown outputs after reset | 0 | 0 | | RTL |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 13.38 ns | slow | flow |
| Worst hold slack, same | at least 0 ns | 0.126 ns | fast | flow |
| Detailed-route and antenna violations | 0 | 0 | | flow |

The lv MOS rows are our design rule of 1.32 V, against the kit's absolute rating of 1.65 V (SG13G2 Process Specification, section 2.1), which no lv MOS whose nodes are all driven passes at these corners. trim_cmp's interface switch xp_sw has its drain on vsw, which floats in power-down, so its stress there is set by leakage and is not known; the benches' 1 pA/V shunt puts it at 1.55 V gate to terminal at slow_cold. The six missed lv rows stand in signoff/pending, each with three or more recorded attempts in doc/attempts/. The trim search starts in power-down, so its rows see the same xp_sw stress as the wakeup rows, and cas_bias's shunt cascode xmk on the EN edge at the other corners.

![S-parameters](sparams.png)

S21 and S11 from 40 to 55 GHz at tt and slow_hot, at the production-test code (the `make plots` runs on the cells of commit b468e48; transistors, extracted core).

![wake-up](wakeup.png)

Wake-up at the production-test code, transistors (the wakeup bench in the `make plots` runs on the cells of commit b468e48) and the model (the model sweeps of the same runs).

## Model

model/elmpa47.va (OpenVAF, continuous functions only) is a two-port with the macro's supply, mode, code, IREF and CMP_OUT pins. Its parameters come from block runs of the transistors at each corner in the model bench (scripts/model.py): output-stage current, VCC current and S21 at codes 0, 16 and 31; the replica and half-LSB currents of the bias path with the core alone; three compressed tone levels; one EN edge. It covers:

| Part | Law | Parameters from |
|---|---|---|
| Gain against code | S21 in dB quadratic in code, scaled with the bias current while it settles | ac at codes 0, 16 and 31 |
| Output-stage and VCC current | quadratic in code | ops at codes 0, 16 and 31 |
| AM-AM | Rapp law on the input envelope | tone levels of 7, 10 and 13 dBm linear output power |
| Enable | bias bus charges with tau_delay, stages turn on half way, current rises with tau_rise | time to half current and time to settle after an EN edge |
| Replica and comparator | replica current quadratic in code; CMP_OUT high while IREF plus the half-LSB current exceeds it | bias path and core at DC, rep and ihalf held at their trim-mode voltages |

The model runs its own search with its comparator against 6.25 mA, and its S21 at that code is compared with the transistors' at theirs (row model_s21). Full sweeps come from `make model-sweeps` on the cells of commit b468e48, run by `make plots` (model, parameters from that run's block runs of the extracted core):

| Corner | Code, model / transistors | S21 at 46.8 GHz, codes 0 to 31 | P1dB, model sweep | P1dB, compression bench | Wake-up, model | Wake-up, wakeup bench |
|---|---|---|---|---|---|---|
| tt | 15 / 15 | 25.66 to 26.26 dB | 9.60 dBm | 9.52 dBm | 44.3 ns | 44.2 ns |
| slow_cold | 17 / 17 | 22.21 to 22.36 dB | 8.16 dBm | 7.92 dBm | 75.8 ns | 75.9 ns |
| slow_hot | 17 / 17 | 17.81 to 18.09 dB | 6.37 dBm | 6.34 dBm | 62.9 ns | 63.3 ns |
| fast_cold | 15 / 15 | 20.84 to 21.74 dB | 11.55 dBm | 11.35 dBm | 30.2 ns | 30.0 ns |
| fast_hot | 13 / 13 | 17.24 to 18.18 dB | 9.70 dBm | 9.35 dBm | 27.4 ns | 27.3 ns |

The transistor columns come from the CI run above (compression and wakeup benches; the transistors' code from the model bench's own DC search on the output current). The model's P1dB reads 0.03 to 0.35 dB above the transistors': both step the input in 1 dB steps and interpolate, and the Rapp law is fitted at 7, 10 and 13 dBm of linear output power. At every corner the model's replica and comparator end on the code of the transistors' search on the output current.

The model's compression above the strongest fitted level (13 dBm of linear output power) is the Rapp law's extrapolation, not a transistor figure. The model has no phase (AM-PM) and no S11.

![compression](compression.png)

![trim-code sweep](trim_codes.png)

## Area

| Block | Area | From |
|---|---|---|
| pa_out_core (drawn) | 49,784 um2 (196 x 254 um) | `signoff run signoff/pa_out_core.toml` in the CI run above |
| elmpa47_ctrl | 2,486 um2 of cells (178 cells, 22 flip-flops) in a 7,185 um2 core, die 121.8 x 121.8 um | the flow bench in the CI run above (6_report.log, 2_1_floorplan.log) |

The matching networks, the other stages and the bias blocks are not drawn; their area is not reported.

![pa_out_core](pa_out_core.png)
