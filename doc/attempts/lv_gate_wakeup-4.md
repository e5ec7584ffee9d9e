# lv_gate_wakeup, attempt 4: the cause of the 1.54 V on trim_cmp's supply switch

Attempt 3 left the row at 1.5411 V at slow_cold on trim_cmp's interface supply switch xp_sw, and put it down to the EN edge. A copy of the wakeup deck at slow_cold (cells of commit c1c3828) that writes vsw, gsw, enp and the summing nodes shows that it is not the edge. In power-down vsw floats at 0.735 V while the switch gate sits at VCC (2.25 V), so xp_sw stands 1.515 V gate to drain for as long as the macro is off. The EN edge adds only the 27 mV kick on gsw that makes the 1.5416 V peak (at 55.7 ns, 5.7 ns after the edge). About 60 ns after the edge vsw is at 2.20 V and gsw at 1.44 V.

At -40 C the switch's leakage is far below the 1 pA/V that the configuration's `rshunt=1e12` puts from every node to ground, so that shunt, not the circuit, sets where vsw floats. The shunt is there because the power-down operating point at fast_hot did not converge without it.

## Changes tried

1. The divider foot switches on a copy of enp delayed by 10 ns on the rising edge (100 kohm rppd, 96 fF MIM, an NMOS on enb discharging it on the falling edge), so that the followers would start to draw from vsw only after xq_gsw turns the switch on. This was aimed at the edge and changed nothing: 1.5416 V.
2. A scratch configuration with `rshunt=1e14` (1 pA/V down to 0.01 pA/V), the cells unchanged.

## Runs

    signoff sim signoff/elmpa47.toml wakeup --corner slow_cold --samples 0 --out build/dev/wake_sc
    signoff sim build/scratch_rshunt.toml wakeup --corner slow_cold --samples 0 --out build/dev/rs_wake_sc
    signoff sim build/scratch_rshunt.toml power --corner fast_hot --samples 0 --out build/dev/rs_power_fh

| Figure (schematic cells, extracted core) | rshunt 1e12 | foot switches delayed | rshunt 1e14 |
|---|---|---|---|
| vsw in power-down, slow_cold | 0.735 V | 0.735 V | 0.960 V |
| wakeup slow_cold, lv_vg_max_v, searched code and code 0 | 1.5416 V (xp_sw) | 1.5416 V (xp_sw) | 1.3152 V (xp_sw) |
| wakeup slow_cold, lv_vg_max_v, code 31 | 1.5416 V (xp_sw) | 1.5416 V | 1.3379 V (pa_out_core xmsw) |
| wakeup slow_cold, lv_vds_on_max_v | 1.5224 V (xp_sw) | 1.5224 V | 1.4391 V (cas_bias xmk) |
| power fast_hot at 125 C, i_vcc_off_ua | 1.4268 uA (CI, faa8add) | | 1.4262 uA, the operating point converged |
| power fast_hot, lv_vg_max_v | 1.3317 V | | 1.3317 V |

## Result

Not taken, and the row stays missed. The delay is reverted. With the smaller shunt the switch stays within 1.32 V, but the row is then set by pa_out_core's enable switch (1.3379 V at code 31) and the conducting-drain row by cas_bias's shunt cascode (1.43 V), so neither row is met, and a change of the numerical options of every bench was not made for it. What remains of the switch's figure depends on where a leakage-balanced node floats at -40 C. A circuit that holds vsw deliberately in power-down would need a VCC path that carries no current with EN low, which the followers' path into the held comparator inputs does not allow. At the fast corners VDD itself is 1.32 V, and nodes that rest at VDD read 1 to 12 mV above it with coupling, so the 1.32 V rule cannot be met there by any device on VDD.
