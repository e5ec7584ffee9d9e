# lv_vds_on_wakeup, attempt 2: pre-bias vcas_out from VDD through a resistor

Attempt 1 showed that a pre-biased vcas_out takes the pull-up cascode (xmupc) off the row, but its diode stopped the fast_hot operating point with EN low. Here the diode is replaced by 100 kohm of rppd from VDD to vcas_out (`XRPB vdd vcas_out gnd rppd w=0.5u l=170u b=0`). With the sense divider below it, vcas_out rests at about 0.6 VDD (0.87 V at fast_cold) in power-down. When the regulator runs, the resistor returns 4 to 8 uA from vcas_out into VDD.

## Runs

With a stress include generated from cells/cas_bias.sp alone:

    signoff sim signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/att_rb_wake_fc
    signoff sim signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/att_rb_wake_fh

and a copy of the fast_cold run deck that writes vcas_out, the taps, the shunt nodes and the pull-up nodes from 0 to 90 ns.

| cas_bias device | fast_cold before | fast_cold | fast_hot before | fast_hot |
|---|---|---|---|---|
| xmupc conducting drain-source | 1.714 V | 0.877 V | 1.581 V | 0.848 V |
| xmup conducting drain-source | 1.575 V | 1.544 V | 1.348 V | 1.330 V |
| xmk conducting drain-source | 1.467 V | 1.659 V | 1.258 V | 1.384 V |
| xmpl2 gate to terminal | 1.333 V | 1.329 V | 1.532 V | 1.513 V |

Both benches ran, and the output-stage current settled in 13.6 ns (fast_cold) and 9.4 ns (fast_hot).

## Result

Not met, and not taken. The cascode is well inside its rating, but the waveform shows why the shunt's NMOS cascode (xmk) got worse. vcas_out now reaches its 1.84 V target about 8 ns after EN rises, before the error pair is awake, and overshoots to 2.48 V at 67.6 ns. The clamp then slams the shunt on, its collector falls to 0.8 V and xmk conducts with 1.66 V across it. The top PMOS (xmup) still conducts with about 1.55 V at fast_cold for as long as its drain climbs from the power-down level.
