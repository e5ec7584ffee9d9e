# lv_gate_power, attempt 2: raise the bottom of the pull-up stack in power-down

The top PMOS of the cas_bias pull-up (xmup) has its gate at VCC in power-down, and its drain (xup) is the middle node of a two-device stack whose lower PMOS (xmupc) has its gate on VDD and its drain on vcas_out, which the sense divider holds at 0 V. The idea was to hold vcas_out (and so the bottom of the stack) at up to VDD in power-down from the VDD domain, so that the cascode sees less drain bias, leaks less, and lets xup rise to VCC - 1.32 V = 1.43 V or more.

## Run

A block deck at fast_hot (mos_ff, 125 C, VCC 2.75 V, VDD 1.32 V) with the two devices as drawn in cells/cas_bias.sp and the bottom node forced by a source VB:

```
.temp 125
Vcc vcc 0 2.75
Vdd vdd 0 1.32
Vb vb 0 {VB}
XMUP xup vcc vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 m=22 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMUPC vb vdd xup xup sg13_lv_pmos w=5u l=0.13u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
op
```

run as `ngspice -b` with the corner header that signoff writes for fast_hot.

## Result

| VB (V) | xup (V) | xmup gate to drain (V) | VCC current (nA) |
|---|---|---|---|
| 0 | 1.258 | 1.492 | 147 |
| 0.5 | 1.276 | 1.474 | 146 |
| 0.8 | 1.288 | 1.462 | 146 |
| 1.0 | 1.295 | 1.455 | 145 |
| 1.2 | 1.307 | 1.443 | 145 |

Not met. The cascode conducts the top device's 145 nA of leakage with its source barely above its gate, so xup stays within 0.06 V of VDD whatever the bottom node does. The best figure is 1.44 V, and a pre-bias of vcas_out needs a VDD path that no lv device can carry once vcas_out rises to 1.9 V in the on state.
