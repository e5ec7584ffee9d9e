# lv_vds_on_trim, attempt 2: slower edges everywhere in the search

After attempt 1 the code inverters still conducted with 1.6 mV past VDD, and trim_cmp's control gates with up to 1.404 V, all on fast edges from the kit buffers and from lightly loaded minimum gates.

## Change

The same cells as lv_gate_trim-2: the EN filter at the top level, pin filters on TRIM and CMP_CLK and 0.2 pF on each trim_cmp control node, and in bias_dac the code pin filters raised from 20 kohm to 60 kohm (XRF0 to XRF4 at 115 um, an edge of about 3 ns).

## Run

    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/b_trim_fc

| Figure (trim bench, fast_cold, schematic) | Attempt 1 | This attempt |
|---|---|---|
| lv_vds_on_max_v | 1.4037 V (xinv_b.xn) | 1.3218 V (xnand_clk.xpa) |
| worst code inverter | 1.3216 V (XNC0) | 1.3206 V (XNC0, XNC2) |

## Result

Taken, not met. Every gate on VDD that switches in the search now conducts with 0.5 to 1.8 mV past the rail. An inverter's output that rests at VDD is lifted by its input's gate-drain current before the NMOS takes over, and at fast_cold the NMOS carries too little at 0.3 V of drive to cancel it, so the excess falls only slowly with the edge rate (1.6 mV at 1 ns, 0.6 mV at 3 ns on the code inverters). Gates that must not pass 1.32 V have to run from a supply below VDD.
