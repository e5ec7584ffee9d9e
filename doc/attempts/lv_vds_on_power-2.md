# lv_vds_on_power, attempt 2: slower enable edges

After attempt 1 the row was set by the falling EN edge at the macro pin. The bench drives EN through a kit buffer that switches in about 0.1 ns, and at that rate every first gate on EN kicks its output up to 50 mV past a rail through its gate-drain capacitance before the opposite device has taken over. The second gates in trim_cmp then do the same on the fast edges of the first.

## Change

- cells/elmpa47.sp: EN reaches the cells through 10 kohm of rppd (Xenr) with a 0.1 pF MIM to ground (Xenc), an edge of about 1 ns. pa_out_core's enable inverter is behind the same filter, so its cell is not touched.
- cells/trim_cmp.sp: 10 kohm and 0.1 pF on TRIM and CMP_CLK, and a 0.2 pF MIM on each control node (enb, trimb, drvan, drvbn, clkb, clkp), which gives edges of about 1 ns.
- The bias_dac changes of lv_gate_wakeup-1 (the cascode gate line kick loads enb with 0.7 pF) and lv_gate_trim-1 were in the cells for this run.

A copy of the fast_cold power deck with ideal parts showed first that a 1.3 ns EN edge takes the first gates off the list (1.326 V left on trim_cmp's second gates), and that slower EN edges alone do not take the second gates down (1.321 V at 13 ns).

## Run

    signoff sim -j 1 signoff/elmpa47.toml power --corner fast_cold --out build/sim/b_power_fc

| Figure (power bench, fast_cold, schematic) | Attempt 1 | This attempt |
|---|---|---|
| lv_vds_on_max_v | 1.3763 V (trim_cmp xinv_b.xn) | 1.3220 V (bias_dac XNE3) |
| i_vcc_off_ua at 125 C | 1.4505 uA | 1.4453 uA |
| idd_on_ma | 0.0529 mA | 0.0754 mA |

## Result

Not met, and taken. The real overshoots are gone, and what is left is 0.5 to 2 mV on gates that run from VDD. The worst are bias_dac's kick driver XNE3, trim_cmp's enp inverter and the first gates on EN (bias_dac XPE1, cas_bias XPE1 and pa_out_core's xminv_p), all between 1.3206 and 1.3220 V. With the later trim_cmp supply of lv_gate_trim-3 the same bench read 1.3218 V (build/sim/e_power_fc).
