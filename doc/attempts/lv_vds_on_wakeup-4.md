# lv_vds_on_wakeup, attempt 4: dip the pull-up cascode gate from the enable edge

The pull-up cascode (xmupc) had its gate on VDD, so while vcas_out is still near 0 V after EN rises its source sits at VDD plus its VSG (1.71 V at fast_cold). Here the gate moves to its own node, gcas, which is held at VDD by 21 kohm of rppd and pulled down by a 0.1 pF MIM from the inverted enable (enb) against a 0.2 pF MIM to ground, so that gcas dips about 0.35 V when EN rises and recovers in some 15 ns. In power-down and in regulation gcas carries no current, so it sits exactly at VDD and the operating points do not move.

## Runs

A block deck made from the fast_cold wakeup run deck at reltol 1e-3 (the same macro, code 16, tran to 110 ns), which prints the stress of every cas_bias device from build/lvmos_stress.sp, and the wakeup bench:

    signoff sim signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/dip_wake_fc

| cas_bias device, fast_cold | Before | enb dip |
|---|---|---|
| xmupc conducting drain-source | 1.714 V | 1.477 V |
| xmup conducting drain-source | 1.575 V | 1.666 V |
| xmk conducting drain-source | 1.467 V | 1.480 V |

The bench ran, with the output-stage current settled in 23.7 ns. Its worst devices were in other cells (1.674 V gate, 1.716 V conducting), so it did not show the cas_bias figures.

## Result

Not met, and not taken. gcas reaches its minimum of 0.94 V about 0.5 ns after EN rises, while the pull-up gate (pr) is still at VCC. The cascode then drains the middle node (xup) from its power-down level of 1.31 V down to 1.09 V before the top PMOS conducts, and the top PMOS turns on with 1.67 V across it. The dip has to follow the pull-up's turn-on, and the middle node has to hold its power-down level until then.
