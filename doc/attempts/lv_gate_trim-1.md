# lv_gate_trim, attempt 1: the output latch on a supply below VDD

During the search trim_cmp's set-reset latch drove q and qb up to 117 mV past VDD at fast_cold (q at 1.437 V at 451.46 ns). When qb rises in about 40 ps, its edge couples into q through the gate-drain capacitance of xnand_s's second input pair, while q is held high only by PMOS that are turning off. q is the gate of xinv_q1 and xnand_r's lower NMOS, so their gates saw 1.437 V to their grounded sources. The same kick scaled by the swing stays below 1.32 V on a lower supply.

## Change

In cells/trim_cmp.sp:

- A latch supply (vdl) at 0.88 VDD from a rppd divider (xr_vdlt 8 kohm, xr_vdlb 58 kohm, 20 uA) with a 30 um MIM (xc_vdl, 1.35 pF), which carries the latch's switching charge.
- The latch's input inverters (xinv_sa, xinv_sb, xinv_sa2, xinv_sb2), the two NANDs and the output inverters (xinv_q1, xinv_q2) run from vdl. CMP_OUT then swings to 0.88 VDD, which the kit buffer behind it reads as high.

In cells/bias_dac.sp, for lv_vds_on_trim-1 in the same run, 20 kohm and 54 fF on each code pin ahead of the code inverters and switches.

## Run

    signoff sim -j 1 --samples 0 signoff/elmpa47.toml trim --corner fast_cold --out build/sim/a3_trim_fc

Per-device figures come from a copy of the run deck that writes the saved nodes to a raw file.

| Figure (trim bench, fast_cold, schematic) | Before | After |
|---|---|---|
| lv_vg_max_v | 1.4371 V (xnand_r.xnb, xinv_q1 on q) | 1.4143 V (xinv_b on drvbn) |
| iq_error_pct | 0.754 % | 0.753 % |
| code_final | 8 | 8 |

## Result

Taken. The latch left the list. The row moved to the control gates that still run from VDD: xnand_b's output drvbn (1.414 V), the strobe inverter's output clkp (1.404 V), xnand_a's output (1.398 V), and the StrongARM outputs (1.392 V), each kicked past VDD when its input switched in the 0.1 ns edges of the kit buffers on TRIM and CMP_CLK.
