# lv_gate_trim, attempt 2: filtered pins and loaded control nodes

After attempt 1 the row was set by trim_cmp's control gates on VDD. Each was kicked past VDD by the 0.1 ns edge of its input, either a pin driven by a kit buffer (TRIM, CMP_CLK, EN) or the output of a minimum gate with almost no load.

## Change

- cells/elmpa47.sp: 10 kohm and 0.1 pF on EN ahead of every cell (lv_vds_on_power-2).
- cells/trim_cmp.sp: 10 kohm and 0.1 pF on TRIM and CMP_CLK (xr_ftrim, xc_ftrim, xr_fclk, xc_fclk), and a 0.2 pF MIM on enb, trimb, drvan, drvbn, clkb and clkp, which slows each edge to about 1 ns.
- cells/bias_dac.sp: the code pin filters raised to 60 kohm (lv_vds_on_trim-2).

## Run

    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/b_trim_fc

| Figure (trim bench, fast_cold, schematic) | Attempt 1 | This attempt |
|---|---|---|
| lv_vg_max_v | 1.4143 V (xinv_b on drvbn) | 1.3839 V (StrongARM outa, outb) |
| next worst | 1.404 V (clkp) | 1.3263 V (the EN filter node) |
| iq_error_pct | 0.753 % | 0.753 % |

## Result

Taken, not met. The control nodes now stay within 1 to 5 mV of the rails. Two things are left. The StrongARM outputs are kicked 64 mV past VDD when clkp rises, because the reset PMOS turn off while the tail is not yet conducting and nothing else holds outa and outb. Below that, every gate whose node rests at VDD reads 1.3205 to 1.3263 V, because any coupling lifts a node that rests at VDD above it, and the limit equals VDD at the fast corners. The EN filter node is one of them (1.3263 V), lifted by the first gates that switch on it.
