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
| Area | CORE_AREA um2 (AREA_DIMS) | signoff run signoff/pa_out_core.toml, RUN_NAME |
| DRC (kit KLayout deck) and LVS (Magic and Netgen) | clean, match | the same run |
| Input and output feed, mean drawn path to the output units | 155.2 and 151.2 um | layout/pa_out_core.py |

The macro's benches still simulate the core's schematic, with estimated wire loads at its ports in cells/elmpa47.sp. The feed is longer than the plan's, and the lines that model it in the top netlist, the retuned matches and the layout key in elmpa47.toml come next (R12, pending row pa_out_core_in_macro).

## Results

RESULTS

## CPU time

CPU_TABLE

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
