# lv_gate_power, attempt 3: a VCC bleed into the middle node

A resistor from VCC to the middle node (xup) of the cas_bias pull-up stack feeds it a current in power-down, so that the cascode (xmupc) must run at a larger source-gate voltage and xup rises towards VCC - 1.32 V = 1.43 V. The bleed current flows through the cascode into vcas_out and the sense divider, so it adds to the RF-supply current in power-down, whose limit is 2 uA at 125 C and whose worst figure in the first cut was 1.38 uA.

## Run

The block deck of attempt 2 at fast_hot with vcas_out at 0 V and a bleed resistor:

```
XMUP xup vcc vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 m=22 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMUPC 0 vdd xup xup sg13_lv_pmos w=5u l=0.13u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Rbleed vcc xup {R}
op
```

## Result

| Bleed | xup (V) | xmup gate to drain (V) | VCC current (nA) |
|---|---|---|---|
| none | 1.258 | 1.492 | 147 |
| 100 Mohm | 1.263 | 1.487 | 162 |
| 10 Mohm | 1.293 | 1.457 | 291 |
| 4 Mohm | 1.320 | 1.430 | 502 |
| 2 Mohm | 1.346 | 1.404 | 845 |

Not met. 0.7 uA of bleed (2 Mohm, about 8,000 squares of rppd) buys only 0.09 V, and the second stack (xmpl2) needs the same, so the power-down current would pass 2 uA at 125 C long before xup reaches 1.43 V. With 10 Mohm on each stack (0.29 uA more, 1.67 uA in all) the figure would be 1.46 V, which is the best that keeps the power-down row.
