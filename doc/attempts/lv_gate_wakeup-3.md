# lv_gate_wakeup, attempt 3: a middle device in cas_bias's pull-up stacks

After attempt 2 the row was set by cas_bias's two pull-up stacks in power-down (xmpl2 1.53 V, xmup 1.49 V at fast_hot). The top PMOS has its gate at VCC (2.75 V), and the node below it settles near VDD, where the cascode's leakage balances the top device's. Two oxides cannot split 2.75 V at 1.32 V each while the bottom of the stack (vcas_out, or the shunt drive node) is at ground. bias_dac met the same problem with a third PMOS on a hold line that sits near VCC in power-down and at VCC - VBE - 0.2 V while on. A hold line of cas_bias's own stopped the fast_hot power-down operating point in an earlier cut, so this attempt shares bias_dac's line.

## Change

- cells/bias_dac.sp: the hold line (vhold) becomes a port.
- cells/cas_bias.sp: a vhold port, and a middle PMOS in each pull-up stack with its gate on vhold. XMUM (5/0.13 um, m=22, the width of the top device for a small drop while on) sits between XMUP and the cascode XMUPC, and XMPL2M (2/0.13 um, m=2) between XMPL2 and XMPL2C. The top devices' drains are renamed xtop and xplt.
- cells/elmpa47.sp: vhold joins the two cells.

In power-down the node under each top PMOS now follows the hold line, within a few tenths of VCC, and the node above each cascode stays near VDD, so each of the three devices holds well under 1.32 V. When EN rises bias_dac kicks the line down before the pull-up conducts, and while on the middle device runs with a few hundred mV across it.

## Runs

    signoff sim -j 1 signoff/elmpa47.toml power --corner fast_cold --out build/sim/h_power_fc
    signoff sim -j 2 signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/h_wake_fh
    signoff sim -j 2 signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/h_wake_fc
    signoff sim -j 2 signoff/elmpa47.toml wakeup --corner slow_cold --out build/sim/h_wake_sc

| Figure (schematic) | Attempt 2 | This attempt |
|---|---|---|
| wakeup fast_hot, lv_vg_max_v | 1.5315 V (cas_bias xmpl2) | 1.3226 V (trim_cmp xn_inn) |
| wakeup fast_cold, lv_vg_max_v | 1.4382 V (cas_bias xmup) | 1.3237 V (trim_cmp xn_inn) |
| wakeup slow_cold, lv_vg_max_v | 1.5411 V (trim_cmp xp_sw) | 1.5411 V (trim_cmp xp_sw) |
| wakeup fast_hot, t_settle_ns | 15.37 ns | 16.17 ns |
| wakeup slow_cold, t_settle_ns | 60.61 ns | 69.57 ns |
| power fast_cold at 125 C, lv_vg_max_v | 1.5228 V (cas_bias xmpl2) | 1.3318 V (trim_cmp xn_inn) |
| power fast_cold at 125 C, i_vcc_off_ua | 1.4451 uA | 1.4256 uA |

At fast_cold the middle device carries the pull-up current with 0.27 V across it once vcas_out has settled (xtop 2.21 V, xup 1.94 V, vhold 1.70 V), and in power-down xtop sits at 2.08 V, so the top PMOS sees 0.67 V.

The other benches with the same cells, each at the corner where its row is worst:

| Bench and corner | Figure | Before this attempt |
|---|---|---|
| loops slow_hot | 63.86 degrees (code 31) | 60.39 degrees |
| loops tt, slow_cold, fast_cold, fast_hot | 68.02, 67.5, 69.65, 70.65 degrees | 68.3 to 70.9 degrees in the first cut |
| startup slow_cold | 2.09 ns | 1.85 ns |
| power tt, p_on_mw | 117.81 mW | 117.74 mW |
| trim fast_cold (no samples) | code 7, 0.563 % | code 8, 0.753 % |
| trim slow_cold (no samples) | code 24, 1.409 % | code 24, 1.367 % |

## Result

Taken, not met. cas_bias's stacks left the list at every corner that was run, and at the fast corners the row is now 1.32 V plus the few mV that coupling adds to nodes resting at VDD (the comparator inputs held at VDD in power-down, the enable buffers). The worst is now slow_cold, 1.5411 V on trim_cmp's interface switch xp_sw, the same figure as in the first cut there (1.5424 V in the same bench with the cells of commit 1350dcf). When EN rises the divider foot switches turn on at about 0.5 V of enp and the followers start to draw from vsw, while xq_gsw pulls the switch gate down only once enp passes one VBE (about 0.9 V at slow_cold), so vsw sags to 0.74 V with the switch gate still at VCC. The row stops here after three attempts. The slow_cold wake-up grew from 60.6 to 69.6 ns. The pull-up cannot conduct until bias_dac's kick has brought the hold line down from near VCC, which is the likely cause.
