# lv_gate_wakeup, attempt 3: a middle device in cas_bias's pull-up stacks

After attempt 2 the row was set by cas_bias's two pull-up stacks in power-down (xmpl2 1.53 V, xmup 1.49 V at fast_hot). The top PMOS has its gate at VCC (2.75 V), and the node below it settles near VDD, where the cascode's leakage balances the top device's. Two oxides cannot split 2.75 V at 1.32 V each while the bottom of the stack (vcas_out, or the shunt drive node) is at ground. bias_dac met the same problem with a third PMOS on a hold line that sits near VCC in power-down and at VCC - VBE - 0.2 V while on. A hold line of cas_bias's own stopped the fast_hot power-down operating point in an earlier cut, so this attempt takes the line from bias_dac.

## Change

- cells/cas_bias.sp: a middle PMOS in each pull-up stack with its gate on a new port (vholdc). XMUM (5/0.13 um, m=22, the width of the top device for a small drop while on) sits between XMUP and the cascode XMUPC, and XMPL2M (2/0.13 um, m=2) between XMPL2 and XMPL2C. The top devices' drains are renamed xtop and xplt.
- cells/bias_dac.sp: the hold line's 100 kohm sink resistor is split (XRHT 23 kohm, XRHS 77 kohm), and the tap between them (vholdc) is a port. It sits 0.3 V below vhold while on and at vhold, near VCC, in power-down, where no current flows.
- cells/elmpa47.sp: vholdc joins the two cells.

The first run had the middle gates on vhold itself (build/sim/h_*). The power-down figures were the same, but at slow_hot the middle devices left 0.24 V across XMUP and 0.25 V across the pair load mirror's output (XMPL2), so the error pair balanced 46 mV higher on the sense tap. vcas_out rose from 1.811 V to 1.906 V and S21 from 15.73 to 16.34 dB (sparams bench, slow_hot). With the tap, vcas_out is 1.818 V and S21 15.80 dB (build/sim/i_sparams_sh), and the top devices keep 0.35 V (XMUP) and 0.51 V (XMPL2).

## Runs

    signoff sim -j 1 signoff/elmpa47.toml power --corner fast_cold --out build/sim/i_power_fc
    signoff sim -j 2 signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/i_wake_fh
    signoff sim -j 2 signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/i_wake_fc
    signoff sim -j 2 signoff/elmpa47.toml wakeup --corner slow_cold --out build/sim/i_wake_sc

| Figure (schematic) | Attempt 2 | This attempt |
|---|---|---|
| wakeup fast_hot, lv_vg_max_v | 1.5315 V (cas_bias xmpl2) | 1.3226 V (trim_cmp xn_inn) |
| wakeup fast_cold, lv_vg_max_v | 1.4382 V (cas_bias xmup) | 1.3237 V (trim_cmp xn_inn) |
| wakeup slow_cold, lv_vg_max_v | 1.5411 V (trim_cmp xp_sw) | 1.5411 V (trim_cmp xp_sw) |
| wakeup fast_hot, t_settle_ns | 15.37 ns | 15.39 ns |
| wakeup slow_cold, t_settle_ns | 60.61 ns | 68.95 ns |
| power fast_cold at 125 C, lv_vg_max_v | 1.5228 V (cas_bias xmpl2) | 1.3318 V (trim_cmp xn_inn) |
| power fast_cold at 125 C, i_vcc_off_ua | 1.4451 uA | 1.4247 uA |

The other benches with the same cells:

| Bench and corner | Figure | Attempt 2 |
|---|---|---|
| sparams slow_hot, s21_min_db | 15.795 dB (code 21) | 15.734 dB |
| loops, least margin | 59.8 degrees (slow_hot, code 31) | 60.39 degrees |
| loops tt, slow_cold, fast_cold, fast_hot | 67.73, 67.45, 69.44, 70.54 degrees | 68.3 to 70.9 degrees in the first cut |
| startup slow_cold | 1.69 ns | 1.85 ns |
| power tt, p_on_mw | 117.74 mW | 117.74 mW |
| trim fast_cold (no samples) | code 8, 0.754 % | code 8, 0.753 % |
| trim slow_cold (no samples) | code 24, 1.368 % | code 24, 1.367 % |
| wakeup slow_cold, code 31 (recorded only) | 99.4 ns | 98.0 ns |

## Result

Taken, not met. cas_bias's stacks left the list at every corner that was run, and at the fast corners the row is now 1.32 V plus the few mV that coupling adds to nodes resting at VDD (the comparator inputs, held at VDD in power-down, and the enable buffers). The worst is now slow_cold, 1.5411 V on trim_cmp's interface switch xp_sw, about the figure of the first cut there (1.5424 V in the same bench with the cells of commit 1350dcf). When EN rises the divider foot switches turn on at about 0.5 V of enp and the followers start to draw from vsw, while xq_gsw pulls the switch gate down only once enp passes one VBE (about 0.9 V at slow_cold), so vsw sags to 0.74 V with the switch gate still at VCC. The row stops here after three attempts.

The price is wake-up time at slow_cold, 68.9 ns against 60.6 ns, and 99.4 ns at code 31, which the bench records but does not judge. The pull-up cannot conduct until bias_dac's kick has brought the hold line down from near VCC, which is the likely cause.
