# lv_gate_trim, attempt 3: trim_cmp's logic and the code inverters below VDD

Attempt 2 left the StrongARM outputs 64 mV past VDD, and every node that rests at VDD a few mV past it. Neither goes away with slower edges. This attempt moves the gates of the search onto supplies at 0.88 VDD, so that a node that rests at its supply has 0.16 V of room below 1.32 V at the fast corners.

## Change

First run (build/sim/d_trim_fc):

- cells/trim_cmp.sp: the StrongARM PMOS (xp_xa, xp_xb, xp_rsa, xp_rsb, xp_rpa, xp_rpb), the strobe NAND and inverter and the TRIM logic (xinv_trim, xnand_a, xnand_b) run from vdl. Its MIM grew to 40 um (2.4 pF) for the StrongARM's reset charge. The drvan and drvbn MIMs grew to 20 um (0.6 pF).
- cells/bias_dac.sp: the code inverters' PMOS run from their own 0.88 VDD divider (XRVT, XRVB, XCVR).

Second run (build/sim/e_trim_fc), because the first left the base pull-down inverters at 1.3235 V:

- cells/trim_cmp.sp: the base pull-down inverters (xinv_a, xinv_b) and the first enable inverter (xinv_en1) run from vdl. The pull-down emitter resistors went from 9.5 um to 4.4 um (3.3 to 1.6 kohm), so that the pull-down current at slow_cold stays about what it was from VDD (0.097 V across 1.6 kohm against 0.225 V across 3.3 kohm). enp stays on VDD for the input holds and the supply switch base, and a new inverter on vdl (xinv_en3) gives the strobe NAND its own enable (enpl), because strobes through the NAND kicked enp past VDD.
- cells/elmpa47.sp: 500 kohm from the EN filter node to ground (Xens), which holds it 2% below VDD.

## Runs

    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/d_trim_fc
    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/e_trim_fc
    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner slow_cold --out build/sim/e_trim_sc

| Figure (trim bench, schematic) | Attempt 2, fast_cold | First run, fast_cold | Second run, fast_cold | Second run, slow_cold |
|---|---|---|---|---|
| lv_vg_max_v | 1.3839 V | 1.3235 V (xinv_a) | 1.3211 V (xinv_trim on trimf) | 1.1630 V |
| lv_vds_on_max_v | 1.3218 V | 1.3209 V (xinv_b.xn) | 1.2031 V | 1.2894 V |
| iq_error_pct | 0.753 % | 0.753 % | 0.753 % | 1.367 % (1.386 % before) |
| code_final | 8 | 8 | 8 | 24 |

## Result

Taken, not met, and the row stops here after three attempts. trim_cmp's own nodes no longer pass 1.32 V. What is left is 0.3 to 1.1 mV on nodes that rest at VDD because they must: the filtered TRIM, CMP_CLK and code pins (trimf, clkf, c0f to c4f, driven from the bench's VDD buffers), enp, and bias_dac's enable nodes (enb, kick) on VDD. A gate on such a node reads VDD plus whatever couples into it, and the limit equals VDD at the fast corners. A pin divider like the one on EN would take the filtered pins off, and bias_dac's enable buffers would need the same kind of supply, but enl must stay at VDD because it sets the DAC units' drain voltage at slow_cold.

With the code filters later changed to 20 kohm and 0.15 pF (lv_gate_wakeup-2), the same bench read 1.3210 V at fast_cold (build/sim/v_trim_fc).

In the committed cells, which also carry lv_gate_wakeup-3, the row reads 1.3210 V at fast_cold and 1.3209 V at fast_hot (build/sim/i_trim_fc, build/sim/i_trim_fh), and 1.163 V at slow_cold.
