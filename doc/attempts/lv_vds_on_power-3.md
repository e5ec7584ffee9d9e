# lv_vds_on_power, attempt 3: a slower EN filter

After attempt 2 the row read 1.3218 V at fast_cold, 0.5 to 2 mV past VDD on gates that run from VDD and switch when EN falls: bias_dac's enable buffers, trim_cmp's enp inverter, cas_bias's enable inverter and pa_out_core's enable inverter. A gate's output that rests at its supply is lifted by its input's gate-drain current before the opposite device takes over. At fast_cold the device that turns on carries too little at 0.3 V of drive to cancel that current, so the excess only shrinks with the edge rate. This attempt tests how slow the EN edge would have to be.

## Change

cells/elmpa47.sp with the EN filter resistor (Xenr) at 50 kohm and 100 kohm instead of 10 kohm, and the shunt (Xens) scaled with it to keep en_f 2% below VDD. The 0.1 pF MIM and the gate load make the edge about 7 and 13 ns.

## Runs

    signoff sim -j 1 signoff/elmpa47.toml power --corner fast_cold --out build/sim/f_power_fc_en100k

The 50 kohm value was run in a copy of the fast_cold power deck of attempt 2 (build/sim/e_power_fc) with only the two resistors changed.

| EN filter (power bench, fast_cold, schematic) | lv_vds_on_max_v | Worst device |
|---|---|---|
| 10 kohm, attempt 2 with the lv_gate_trim-3 cells | 1.3218 V | bias_dac XNE3 |
| 50 kohm, copy of the deck | 1.32036 V | bias_dac XNE3 |
| 100 kohm, bench | 1.32006 V | bias_dac XNE1 |

## Result

Not met, and not taken. Even a 13 ns EN edge leaves bias_dac's first enable inverter 0.06 mV past VDD, and every ns of EN edge adds to the wake-up time. The row stops here after three attempts at 1.3217 V (build/sim/v_power_fc, 10 kohm). Meeting it needs every gate that switches on the EN edges to run from a supply below VDD, as trim_cmp's gates now do. That includes pa_out_core's enable inverter, and bias_dac's enl buffer, which must stay at VDD because enl sets the DAC units' drain voltage at slow_cold.
