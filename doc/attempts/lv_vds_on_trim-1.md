# lv_vds_on_trim, attempt 1: filters on the code pins

The code pins are driven by kit buffers that switch in about 0.1 ns and overshoot the rails by up to 50 mV. bias_dac's code inverters (XNC0 to XNC4 with XPC0 to XPC4) turned that edge into a kick of their outputs (cb0 to cb4) past VDD while the NMOS already conducted. XNC3 reached 1.41 V at fast_cold (511.25 ns, cb3 at 1.410 V with code3 at 0.53 V).

## Change

In cells/bias_dac.sp each code pin reaches its inverter and its switch XMS through 20 kohm of rppd (XRF0 to XRF4, 38.5 um) with a 6 um MIM to ground (XCF0 to XCF4, 54 fF), an edge of about 1 ns. The controller changes a bit 100 ns before the strobe that reads it, so the delay does not matter. The trim_cmp latch supply of lv_gate_trim-1 was in the same run.

## Run

    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/a3_trim_fc

| Figure (trim bench, fast_cold, schematic) | Before | After |
|---|---|---|
| lv_vds_on_max_v | 1.4099 V (XNC3) | 1.4037 V (trim_cmp xinv_b.xn) |
| worst code inverter | 1.4099 V (XNC3) | 1.3216 V (XNC0) |

## Result

Taken, not met. The code inverters fell to 1.3216 V, still 1.6 mV past VDD while their NMOS conducts, and the row moved to trim_cmp's control gates (xinv_b.xn 1.404 V, xnand_clk.xpa 1.393 V, xinv_a.xn 1.391 V), which see the same fast pin edges.
