# lv_vds_on_wakeup, attempt 3: resistor pre-bias and a slower pull-up turn-on

Attempt 2 left the shunt's NMOS cascode (xmk) at 1.66 V because vcas_out overshot to 2.48 V after EN rose. This attempt keeps the 100 kohm pre-bias from VDD and adds a 1 pF MIM from VCC to the pull-up gate (`XCPR vcc pr cap_cmim w=26u l=26u`), so that the pull-up turns on over about 10 ns and the error pair has time to wake before vcas_out reaches its target.

## Runs

With a stress include generated from cells/cas_bias.sp alone:

    signoff sim signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/att2_wake_fh
    signoff sim signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/att2_wake_fc

The fast_cold run was stopped after 11 CPU minutes, three times the usual, so fast_cold was read from a copy of its run deck at reltol 1e-3 that writes the cas_bias nodes from 0 to 120 ns (49 s).

| cas_bias device | fast_hot before | fast_hot | fast_cold before | fast_cold, copy at reltol 1e-3 |
|---|---|---|---|---|
| xmupc conducting drain-source | 1.581 V | 0.305 V | 1.714 V | below 1 V |
| xmup conducting drain-source | 1.348 V | 1.140 V | 1.575 V | not printed |
| xmk conducting drain-source | 1.258 V | 1.366 V | 1.467 V | 1.651 V |
| xmpl2 gate to terminal | 1.532 V | 1.513 V | 1.333 V | not printed |

At fast_hot the output-stage current settled in 10.4 ns.

## Result

Not met, and not taken. The slower turn-on fixed the top PMOS at fast_hot but not the overshoot at fast_cold. There vcas_out stalls near 1.55 V from 65 to 71 ns while the output stage draws its CB base current, then rises to 2.49 V at 78 ns, because the error pair holds its output at 1.03 V while vcas_out is low and needs about 10 ns to slew the 0.64 V up to the shunt's threshold. The clamp then slams the shunt on and xmk conducts with 1.65 V across it. A fix has to hold the pair's output near the shunt's threshold during start-up (or make it slew faster) before the pre-bias can be taken, and the power-down stress of the top PMOS (lv_gate_power) stays whatever is done here.
