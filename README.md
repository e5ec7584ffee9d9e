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

Every macro bench simulates the extracted core (the `[[cell]]` layout key in signoff/elmpa47.toml). Magic extracts capacitance only, so the feed inductance is modelled in cells/elmpa47.sp by two coil_q15 lines of 0.55 pH/um over the effective lengths (34 and 33 pH), and match_23 and match_out are tuned with them. `make review-r12` gave S21 of 22.1 and 23.3 dB at tt and 19.7 and 13.9 dB at slow_hot with both lines at 0.5 and 1.5 times their value (25.7 and 17.4 dB at their value). The layout labels every unit's inner nets with the schematic's names, so the benches' probes find them in the extracted netlist.

## Results

Worst figure of each row over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and, where a row asks for it, 12 fixed-seed mismatch samples at each. The figures come from one run of `.ci/run` on a clean clone of commit 1af30f5 with an empty HOME (SIGNOFF OPEN for elmpa47, SIGNOFF PASS for pa_out_core); the commits after it changed documents, the reasons in signoff/pending, how scripts/loops.py reads its files (it wrote the same loop copy and printed the same margin from that run's files) the labels and last line of `make cputime`, and how the layout script joins neighbouring rails (the same polygons and labels; `signoff run signoff/pa_out_core.toml` rerun, PASS, with the layout fault patch rebased and caught), not the cells, the layout or the benches. The macro's rows come from the schematic (the core's schematic with estimated wire loads, see above); the core's own row comes from its extracted layout. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 46.8 GHz of the whole circuit after its own trim, transient | at least 12 | 25.812 | dB | tt | 25.812 | 25.812 | met on the schematic |
| Gain at 46.8 GHz of the whole circuit after its own trim, transient, every corner | at least 12 | 15.851 | dB | slow_hot | 15.851 | 30.619 | met on the schematic |
| S21, 46.7 to 46.9 GHz, trimmed bias | at least 12 | 15.734 | dB | slow_hot | 15.734 | 30.395 | met on the schematic |
| S11, 46.7 to 46.9 GHz, trimmed bias | at most -8 | -11.809 | dB | slow_hot | -25.623 | -11.809 | met on the schematic |
| Output P1dB at 46.8 GHz, 1 dB input steps | at least 5 | 6.317 | dBm | slow_hot | 6.317 | 9.562 | met on the schematic |
| Peak VCE of every CE HBT at full swing (BVCEO) | at most 1.6 | 1.1034 | V | slow_hot | 0.88123 | 1.1034 | met on the schematic |
| Peak VCE of every CB HBT at full swing (BVCBO minimum) | at most 3.8 | 2.9883 | V | fast_cold | 1.8631 | 2.9883 | met on the schematic |
| Rollett K, 1 to 100 GHz, trim codes 0 and 31 | at least 1 | 877.6 |  | fast_cold code=0 | 877.6 | 9693.1 | met on the schematic |
| abs(delta), 1 to 100 GHz, trim codes 0 and 31 | at most 1 | 0.7338 |  | fast_cold code=0 | 0.6367 | 0.7338 | met on the schematic |
| Output-stage collector current within 10% of settled after EN rises | at most 100 | 57.887 | ns | slow_cold | 14.07 | 57.887 | met on the schematic |
| Output-stage quiescent current error after trim | at most 6 | 1.386 | % | slow_cold | 0.158 | 1.386 | met on the schematic |
| Output-stage quiescent current error after trim, mismatch samples | at most 6 |  | % |  |  |  | not measured |
| Output-stage quiescent current error before trim, reported only | no limit | 6.204 | % | tt | 5.13 | 13.225 | measured on the schematic (stretch) |
| DC power when on, both supplies | at most 120 | 117.59 | mW | tt | 117.59 | 117.59 | met on the schematic |
| RF-supply current in power-down at 125 C | at most 2 | 1.4505 | uA | fast_cold temp=125 | 0.35511 | 1.4505 | met on the schematic |
| Least phase margin of every bias feedback loop (cascode-bias regulator, beta-helper mirrors), trim codes 0 and 31 | at least 45 | 60.39 | deg | slow_hot code=31 | 60.39 | 70.92 | met on the schematic |
| Output-stage current and cascode bias within 10% of settled, time after the end of a 1 us VCC ramp with EN high | at most 100 | 1.6948 | ns | slow_cold | 0 | 1.6948 | met on the schematic |
| s21_stretch | at least 15 | 25.638 | dB | tt | 25.638 | 25.638 | met on the schematic (stretch) |
| p1db_stretch | at least 8 | 9.51 | dBm | tt | 9.51 | 9.51 | met on the schematic (stretch) |
| abs(S21 of the model - S21 of the transistors) at 46.8 GHz, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Self-checking controller bench around the analog model, Icarus | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route and antenna violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| Real part of the driving-point impedance at every interstage parallel resonance, 1 to 100 GHz, codes 0 and 31 | at least 0 | 6.943 | ohm | slow_hot code=31 | 6.943 | 9.642 | met on the schematic |
| Gain of the lowest compression level against the same bench's ac gain at 46.8 GHz, magnitude | at most 0.2 | 0.02 | dB | slow_hot | 0 | 0.02 | met on the schematic |
| Largest gate-to-terminal voltage of any lv MOS, on, EN falling and power-down at 125 C | at most 1.32 | 1.5301 | V | fast_hot | 1.1176 | 1.5301 | missed on the schematic |
| Largest drain-source voltage of any conducting lv MOS, on, EN falling and power-down at 125 C | at most 1.32 | 1.4096 | V | fast_cold | 1.1625 | 1.4096 | missed on the schematic |
| Largest drain-source voltage of any lv MOS while off, on, EN falling and power-down at 125 C | at most 1.8 | 1.5701 | V | fast_cold | 1.2676 | 1.5701 | met on the schematic |
| Largest gate-to-terminal voltage of any lv MOS, power-down and EN rising | at most 1.32 | 1.624 | V | fast_hot | 1.2898 | 1.624 | missed on the schematic |
| Largest drain-source voltage of any conducting lv MOS, power-down and EN rising | at most 1.32 | 1.5737 | V | slow_cold | 1.3524 | 1.5737 | missed on the schematic |
| Largest drain-source voltage of any lv MOS while off, power-down and EN rising | at most 1.8 | 1.5723 | V | fast_hot | 1.3304 | 1.5723 | met on the schematic |
| Largest gate-to-terminal voltage of any lv MOS, the trim search | at most 1.32 | 1.4371 | V | fast_cold | 1.1891 | 1.4371 | missed on the schematic |
| Largest drain-source voltage of any conducting lv MOS, the trim search | at most 1.32 | 1.4099 | V | fast_cold | 1.176 | 1.4099 | missed on the schematic |
| Largest drain-source voltage of any lv MOS while off, the trim search | at most 1.8 | 1.5472 | V | fast_cold | 1.2534 | 1.5472 | met on the schematic |
| Least of VCC less each mirror reference pin (output, pre-driver, driver) at codes 0, 16 and 31, for bias_dac's PMOS turn-around to stay saturated | at least 0.5 | 1.0707 | V | slow_cold | 1.0707 | 1.7167 | met on the schematic |
| Peak collector current per output-stage emitter after EN rises, codes 0 and 31 | at most 3 | 2.0802 | mA | fast_hot code=31 | 1.1899 | 2.0802 | met on the schematic |

The core alone, on its extracted layout (signoff/pa_out_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| abs(output-unit current over the replica current scaled by the unit count, less one), core alone, code-16 reference, trim-mode voltages | at most 4 | 3.544 | % | slow_hot sample 6 | 0.0020116 | 3.544 | met on the extracted layout |

The mismatch row of the trimmed current shows no figure because 7 of its 60 runs stopped at the transient's operating point (six tt samples and fast_hot sample 9), which started with cas_bias's cascode gate dip. Of the 53 runs that ended, the worst is 6.94% at slow_cold sample 8, and sample 8 reads 5.6 to 6.9% at every corner while every other sample stays within about 3%. In that draw the output stage sits 6.1 to 6.6% above four times its replica (doc/attempts/iq_trim_mismatch-1.md). No lv MOS passes the kit's 1.65 V rating at the locked corners; the worst are 1.62 V gate to terminal (fast_hot) and 1.57 V conducting drain-source (slow_cold), both on EN edges, against our 1.32 V design rule. The "Worst" column of a stretch row without a limit shows its first value, not a worst one.

## CPU time

Minutes of ngspice run time of every bench run in the CI run above, as `make cputime` prints them after `make test` in .ci/run:

| Configuration | Bench | Runs | Longest | Sum |
|---|---|---|---|---|
| elmpa47 | compression | 5 | 9.45 | 38.82 |
| elmpa47 | loops | 10 | 0.29 | 1.89 |
| elmpa47 | power | 10 | 0.79 | 6.35 |
| elmpa47 | refpins | 5 | 0.29 | 1.13 |
| elmpa47 | sparams | 10 | 1.31 | 5.69 |
| elmpa47 | stability | 10 | 0.85 | 5.86 |
| elmpa47 | startup | 5 | 0.37 | 1.29 |
| elmpa47 | system | 5 | 5.85 | 22.90 |
| elmpa47 | trim | 65 | 1.76 | 65.78 |
| elmpa47 | wakeup | 15 | 3.44 | 34.25 |
| pa_out_core | ratio | 60 | 0.02 | 0.72 |
| all benches | | | | 184.68 |
| whole commands, CPU | | | | 148.92 |

Each bench row is ngspice's own run time, which is wall-clock time. During this run other simulations shared the machine for about the first 20 minutes, so a run waited for a core now and then and these rows read high. The budget figure is the CPU time that the operating system charged to each whole `signoff run` (user and system time of every child): 147.6 CPU minutes for elmpa47 and 1.3 for pa_out_core, 148.9 in all, against 180. `make cputime` prints that sum last; the run above printed the two records, and the line with their sum was added after it. The whole `.ci/run` took 1,520 s on 8 cores; on 2 cores the same work would take about 75 minutes, estimated from the CPU time and not run.

## Running it

On a fresh machine with the tools below on PATH and the IHP kit under PDK_ROOT:

| Command | What it does |
|---|---|
| `make` | builds the controller, the generated bench includes and the core's GDS, runs the headline benches (sparams, power, wakeup, system) at tt and prints the table |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what it uses, calls `make test` and then `make cputime`, which prints the CPU minutes of each bench.

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which CI prints. It also needs ngspice 45 with the XSPICE d_cosim model, Icarus Verilog, KLayout, Magic and Netgen, Python 3 with numpy, pytest and gdstk, and the IHP SG13G2 kit.

Longer runs are make targets whose results are recorded in doc/design_review.rst: `review-r4` (IREF in quarter-LSB steps), `review-r7` (compression level length), `review-crossed` (crossed corners, configuration review/crossed.toml) and `layout-png` (the picture above).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist cells/elmpa47.sp |
| layout/ | the core's layout script and the PCell writer it runs |
| rtl/ | the SAR controller and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and the includes they share |
| scripts/ | the HBT sizing tables, measurement post scripts, the stress and loop-break generators, CPU accounting |
| signoff/ | the two configurations, the locked limits and the pending list |
| review/ | the crossed-corner configuration |
| tests/ | tests of the scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes, attempt records, the generated HBT tables and the layout picture |
