# lv_vds_on_wakeup, attempt 6

bias_dac's output cascodes (XMCO, XMCP, XMCD) had their gates on VDD. With the diode-connected mirror references the pins sit near 1.1 V when on and start from 0 V after EN rises, while the cascode sources rise to VDD plus a gate drive as soon as the turn-around conducts. The gates were moved to a line at 0.7 VDD (rppd divider from VDD with a 26 um MIM to ground).

Run: `signoff sim signoff/elmpa47.toml wakeup -j 1 --corner fast_cold --at code=31` with a per-device copy of the stress include.

| Device | Before | After |
|---|---|---|
| XMCD, conducting drain-source | 1.718 V | 1.413 V |
| XMCP | 1.716 V | 1.426 V |
| XMCO | 1.711 V | 1.396 V |

The row's figure stayed at 1.713 V, set by the cas_bias pull-up (xmupc), which is outside bias_dac.
