# lv_gate_power, attempt 1: longer cascodes in the cas_bias pull-up stacks

In power-down the top PMOS of each cas_bias pull-up stack (xmup, xmpl2) has its gate at VCC, and the middle node of the stack settles where the top device's leakage equals the cascode's (xmupc, xmpl2c, gates on VDD). A longer cascode leaks less for the same source-gate voltage, so the middle node should rise towards VCC - 1.32 V = 1.43 V.

## Runs

Block deck at fast_hot (mos_ff, 125 C, VCC 2.75 V, VDD 1.32 V), xmup as drawn and xmupc (w=5u, m=8) with its drain on 0 V, at several lengths, `op`:

| xmupc length (um) | middle node (V) | xmup gate to drain (V) |
|---|---|---|
| 0.13 (as drawn) | 1.258 | 1.492 |
| 0.3 | 1.350 | 1.400 |
| 0.5 | 1.369 | 1.381 |
| 1.0 | 1.393 | 1.357 |
| 2.0 | 1.418 | 1.332 |

Block deck at slow_cold (mos_ss, -40 C, VCC 2.25 V, VDD 1.08 V), vcas_out at 1.89 V and the xmup gate swept until the stack carries its 440 uA: the drain-source voltage left to xmup is 0.31 V at 0.13 um, 0.24 V at 0.5 um and 0.15 V at 1.0 um, and 2.0 um does not reach 440 uA at all. So 0.5 um is the longest that keeps xmup saturated.

Macro runs with xmupc and xmpl2c at l=0.5u and a stress include generated from cells/cas_bias.sp alone, which prints every cas_bias device:

    signoff sim signoff/elmpa47.toml power --corner fast_hot --out build/sim/att1_power_fh
    signoff sim signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/att1_wake_fh

| Device | As drawn, wakeup bench | l=0.5u, power bench | l=0.5u, wakeup bench |
|---|---|---|---|
| xmup gate to terminal | 1.49 V | 1.38 V | 1.38 V |
| xmpl2 gate to terminal | 1.53 V | 1.42 V | 1.43 V |
| xmupc conducting drain-source | 1.58 V | 0.43 V | 1.78 V |

## Result

Not met, and not taken. The power-down figure fell from 1.53 V to 1.42 V, but the longer cascode needs more source-gate voltage, so its source rises higher while vcas_out is still low after EN rises, and its conducting drain-source voltage grew from 1.58 V to 1.78 V, past the kit's 1.65 V rating. The slow_cold headroom of the pull-up also falls from 0.31 V to 0.24 V.
