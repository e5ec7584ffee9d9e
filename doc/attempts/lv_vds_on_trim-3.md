# lv_vds_on_trim, attempt 3: the search's gates below VDD

Attempt 2 showed that a gate on VDD conducts with its output a little past the rail however slow its input edge is, so the gates that switch during the search have to run from a supply below VDD. This is the change of lv_gate_trim-3: trim_cmp's StrongARM, strobe, TRIM logic, base pull-down inverters and first enable inverter run from the 0.88 VDD latch supply, the code inverters in bias_dac from their own 0.88 VDD divider, and the pull-down emitter resistors are 1.6 kohm instead of 3.3 kohm to keep the slow_cold pull-down current.

## Runs

    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/d_trim_fc
    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/e_trim_fc
    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner slow_cold --out build/sim/e_trim_sc

| Figure (trim bench, schematic) | Attempt 2, fast_cold | First run, fast_cold | Second run, fast_cold | Second run, slow_cold |
|---|---|---|---|---|
| lv_vds_on_max_v | 1.3218 V (xnand_clk.xpa) | 1.3209 V (xinv_b.xn) | 1.2031 V (cas_bias xmk) | 1.2894 V |
| iq_error_pct | 0.753 % | 0.753 % | 0.753 % | 1.367 % |

In the first run only the base pull-down inverters, still on VDD, were past 1.32 V (xinv_b.xn 1.3209 V, xinv_a.xn 1.3205 V), so the second run moved them too.

## Result

Met at fast_cold, 1.2031 V on the schematic, with the same trimmed code and error as before. The worst conducting device is now cas_bias's shunt cascode xmk in regulation, and the worst logic device is the TRIM NAND's lower NMOS at 1.194 V.

With the code filters later changed to 20 kohm and 0.15 pF (lv_gate_wakeup-2), the same bench read 1.2032 V at fast_cold with code 8 and 0.753 % (build/sim/v_trim_fc).

The row in the committed cells, which also carry lv_gate_wakeup-3 (build/sim/i_trim_* and, for tt and slow_hot, build/sim/h_trim_* with the middle gates on the hold line itself):

| Corner | lv_vds_on_max_v | iq_error_pct | code_final |
|---|---|---|---|
| fast_cold | 1.2036 V | 0.754 % | 8 |
| fast_hot | 1.1539 V | 0.145 % | 6 |
| slow_cold | 1.2898 V | 1.368 % | 24 |
| tt | 1.1909 V | 0.161 % | 11 |
| slow_hot | 1.2140 V | 0.442 % | 21 |

