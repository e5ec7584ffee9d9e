# lv_vds_on_wakeup, attempt 1: pre-bias vcas_out from VDD through a diode

The row's worst device at fast_cold is the cas_bias pull-up cascode (xmupc), which conducts with 1.71 V drain-source for a few ns after EN rises, past the kit's 1.65 V rating as well as our 1.32 V. vcas_out starts at 0 V, and while the pull-up charges its 3.6 pF of CB base bypass the two pull-up PMOS must split VCC between them, with the cascode source held at VDD plus its VSG. Two conducting devices cannot split 2.75 V at 1.32 V each when the bottom node is at 0 V, so vcas_out has to start higher.

## Change

A base-collector diode from VDD to vcas_out (`XQPB vcas_out vdd vdd gnd npn13G2 Nx=1`), which holds vcas_out near VDD less one diode in power-down and is reverse-biased by up to 0.8 V when the regulator runs.

## Runs

With a stress include generated from cells/cas_bias.sp alone, which prints every cas_bias device:

    signoff sim signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/att_pb_wake_fc
    signoff sim signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/att_pb_wake_fh

| cas_bias device, fast_cold | Before | With the diode |
|---|---|---|
| xmupc conducting drain-source | 1.714 V | 1.187 V |
| xmup conducting drain-source | 1.575 V | 1.555 V |
| xmk conducting drain-source | 1.467 V | 1.578 V |
| xmup gate to terminal | 1.438 V | 1.420 V |

The fast_cold wake-up time was 17.6 ns. At fast_hot the run stopped: the operating point with EN low, solved after the bench's EN-high trim operating points, failed ("Transient op failed, timestep too small"), although the same state converged in a deck that solved it from scratch.

## Result

Not met, and not taken. The cascode came down to 1.19 V, but the shunt's NMOS cascode (xmk) rose to 1.58 V, the top PMOS still conducts at 1.56 V while its middle node climbs from its power-down level, and the wakeup bench no longer runs at fast_hot.
