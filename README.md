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

RESULTS_TABLE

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
