# lv_gate_wakeup, attempt 1: the cascode gate line at VDD in power-down

The row's 1.624 V at fast_hot is not an EN-edge transient. It is set before EN rises, by the power-down operating point of bias_dac's output stacks. Each stack is the mirror PMOS (gate at VCC), the middle device on the hold line and the output cascode on the 0.65 VDD line (vcg). With the pin at ground, the node between the middle device and the cascode (xout) settles where the two leakages balance, just below vcg, so at 0.80 V. The hold line sits one small diode below VCC (2.43 V at fast_hot), so the middle devices XMMO, XMMP and XMMD saw 1.62 V gate to drain for as long as the macro was off.

xout must stay above the hold line less 1.32 V (1.11 V at fast_hot) and the cascode gate must stay within 1.32 V of the grounded pin, so vcg at VDD in power-down meets both. When EN rises, vcg has to be back near 0.65 VDD before the turn-around conducts, or the cascodes conduct with 1.7 V across them as in lv_vds_on_wakeup-6.

## Change

In cells/bias_dac.sp:

- An NMOS switch (XMCGF, gate enl) opens the foot of the vcg divider in power-down, so vcg rests at VDD and the divider draws nothing then.
- A 22 um MIM (XCKG, about 0.7 pF) from enb to vcg. enb is the first node to fall when EN rises, and the MIM against the line's own 1 pF MIM and the cascode gates moves vcg down by about 0.3 VDD (to 0.89 V at fast_hot in build/sim/c_wake_fh) before the mirror gates are kicked. The divider then brings it to 0.65 VDD over some 60 ns. On the falling edge the same MIM lifts vcg back to VDD.

## Run

    signoff sim -j 1 signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/a2_wake_fh

Per-device figures come from a copy of the run deck that writes the saved nodes to a raw file.

| Figure (wakeup bench, fast_hot, schematic) | Before | After |
|---|---|---|
| lv_vg_max_v | 1.624 V (XMMO) | 1.5317 V (cas_bias xmpl2) |
| bias_dac worst gate to terminal | 1.624 V (XMMO) | 1.365 V (XMKO1) |
| lv_vds_off_max_v | 1.5723 V | 1.5321 V |
| t_settle_ns | 14.07 ns | 13.98 ns |

## Result

Taken. The middle devices are off the list, and the row is now set by cas_bias's pull-up stacks in power-down (xmpl2 1.53 V, xmup 1.49 V), the cause of lv_gate_power, which attempts lv_gate_power-1 to -3 did not remove. In bias_dac the worst is now the pin pull-down cascodes (XMKO1, XMKP1, XMKD1), whose sources are kicked 45 mV below ground by their enable devices as EN rises while their gates sit on VDD.
