# lv_gate_wakeup, attempt 2: pull-down cascode gates on the cascode gate line

After attempt 1 bias_dac's worst device on the rising EN edge was the upper device of each pin pull-down stack (XMKO1, XMKP1, XMKD1, 1.365 V at fast_hot). Their gates sat on VDD, and when EN rose the lower device's gate (enbd) fell and kicked the node between the two (kout) 45 mV below ground through its gate-source capacitance.

## Change

In cells/bias_dac.sp the upper pull-down gates move from VDD to the cascode gate line (vcg). The line is at VDD in power-down, where the pull-downs work, and dips to about 0.7 VDD as EN rises, at the moment kout is kicked. While the DAC is on the stacks are off either way, and the lower gate line only lowers kout. No instance is added. The cells also carried the EN filter and the trim_cmp and code-pin changes of lv_vds_on_power-2 and lv_gate_trim-3, which move the EN edge from 0.1 ns to about 1 ns.

## Run

    signoff sim -j 1 signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/g_wake_fh

Per-device figures come from a copy of the run deck that writes the saved nodes to a raw file.

| Figure (wakeup bench, fast_hot, schematic) | Attempt 1 | This attempt |
|---|---|---|
| lv_vg_max_v | 1.5317 V (cas_bias xmpl2) | 1.5315 V (cas_bias xmpl2) |
| XMKO1 gate to terminal | 1.365 V | 1.3197 V |
| bias_dac worst gate to terminal | 1.365 V (XMKO1) | 1.3262 V (code filter nodes c1f, c2f) |
| t_settle_ns | 13.98 ns | 15.37 ns |

## Result

Taken, not met. bias_dac's pull-down stacks left the list, and the row stays at cas_bias's pull-up stacks in power-down (xmpl2 1.53 V, xmup 1.49 V). Their top PMOS has its gate at VCC, and the cascode below it cannot hold the middle node above VCC less 1.32 V while its own drain (vcas_out, or the shunt drive node) is at ground, which is the cause of lv_gate_power. The code filter nodes were lifted 6 mV past VDD by the switches' gate capacitance as the bias bus moved, so the filters now use 20 kohm and 0.15 pF instead of 60 kohm and 54 fF.
