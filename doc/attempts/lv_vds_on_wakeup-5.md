# lv_vds_on_wakeup, attempt 5: dip the pull-up cascode gate from the pull-up gate

Attempt 4 dipped the cascode gate (gcas) from the enable edge, which came too early: the cascode drained the middle node (xup) before the top PMOS conducted. Here the dip is driven by the pull-up gate itself. A 0.6 pF MIM from pr to gcas against a 40 fF MIM to ground, with 200 squares of rppd from VDD to gcas, pulls gcas down while pr falls and lets it back over some 40 ns. A 0.5 pF MIM from xup to ground holds the middle node at its power-down level (1.31 V at fast_cold) during the first 2 ns of the fall, while the top PMOS is still in weak inversion. gcas carries no DC current, so the power-down and on operating points are those of the cell before.

## Runs

The fast_cold block deck of attempt 4 (the macro at code 16, reltol 1e-3, power-down operating point, EN rising at 50 ns, tran to 110 ns), for the cell before and four sizings:

| Variant | gcas minimum | xmupc on | xmup on | xmk on |
|---|---|---|---|---|
| before (gate on VDD) | 1.32 V | 1.714 V | 1.575 V | 1.480 V |
| 0.3 pF / 0.12 pF, 30 kohm, no xup MIM | 1.11 V | 1.512 V | 1.616 V | 1.472 V |
| same with the 0.5 pF xup MIM | 1.11 V | 1.519 V | 1.471 V | 1.471 V |
| 0.3 pF / 40 fF, 30 kohm, xup MIM | 1.07 V | 1.486 V | 1.473 V | 1.471 V |
| 0.45 pF / 40 fF, 60 kohm, xup MIM | 0.98 V | 1.393 V | 1.475 V | 1.462 V |
| 0.6 pF / 40 fF, 60 kohm, xup MIM (taken) | 0.95 V | 1.365 V | 1.476 V | 1.457 V |

A smaller xup MIM (0.22 pF) moved xmup from 1.490 V to 1.482 V at fast_hot but from 1.476 V to 1.507 V at fast_cold, so the 0.5 pF MIM stays.

With the last sizing, the same deck at every corner, EN rising from the power-down operating point (fast_hot at reltol 1e-4, because its power-down operating point does not converge at 1e-3), and a copy with EN falling at 50 ns from the on state (tran to 300 ns). Largest figures of any cas_bias lv MOS:

| Corner | EN rising, gate | EN rising, on | EN falling, gate | EN falling, on |
|---|---|---|---|---|
| tt | 1.334 V (xmup) | 1.412 V (xmk) | 1.220 V (xpe2) | 1.220 V (xpe1) |
| slow_cold | 1.280 V (xmk) | 1.413 V (xmk) | 1.157 V (xmk) | 1.294 V (xmk) |
| slow_hot | 1.176 V (xmpl2) | 1.167 V (xmup) | 1.107 V (xmk) | 1.143 V (xmk) |
| fast_cold | 1.438 V (xmup) | 1.476 V (xmup) | 1.339 V (xpe2) | 1.339 V (xpe1) |
| fast_hot | 1.532 V (xmpl2) | 1.490 V (xmup) | 1.479 V (xmpl2) | 1.336 V (xpe1) |

xmupc itself conducts with at most 1.365 V (fast_cold) and 1.281 V (fast_hot), against 1.714 V and 1.58 V before.

Benches with the cell as committed:

    signoff sim signoff/elmpa47.toml wakeup --corner fast_cold --out build/sim/dip2_wake_fc
    signoff sim signoff/elmpa47.toml wakeup --corner fast_hot --out build/sim/dip_wake_fh
    signoff sim -j 1 signoff/elmpa47.toml wakeup --corner slow_cold --samples 0 --out build/sim/dip_wake_sc
    signoff sim signoff/elmpa47.toml power --corner fast_hot --out build/sim/dip_power_fh
    signoff sim signoff/elmpa47.toml loops --corner slow_hot --out build/sim/dip_loops_sh
    signoff sim signoff/elmpa47.toml loops --corner fast_hot --out build/sim/dip_loops_fh
    signoff sim signoff/elmpa47.toml loops --corner slow_cold --out build/sim/dip_loops_sc
    signoff sim signoff/elmpa47.toml loops --corner fast_cold --out build/sim/dip_loops_fc
    signoff sim signoff/elmpa47.toml loops --corner tt --out build/sim/dip_loops_tt
    signoff sim -j 1 signoff/elmpa47.toml trim --corner fast_hot --samples 0 --out build/sim/dip_trim_fh
    signoff sim signoff/elmpa47.toml startup --corner tt --out build/sim/dip_startup_tt
    signoff sim signoff/elmpa47.toml startup --corner slow_cold --out build/sim/dip_startup_sc
    signoff sim -j 1 signoff/elmpa47.toml startup --corner fast_hot --samples 0 --out build/sim/dip_startup_fh
    signoff sim -j 1 signoff/elmpa47.toml startup --corner fast_cold --samples 0 --out build/sim/dip_startup_fc
    signoff sim -j 1 signoff/elmpa47.toml startup --corner slow_hot --samples 0 --out build/sim/dip_startup_sh

| Bench | Figure |
|---|---|
| wakeup, fast_cold | settled in 26.5 ns, worst lv MOS in other cells (1.677 V gate, 1.716 V on) |
| wakeup, fast_hot | settled in 22.6 ns, worst lv MOS in other cells (1.737 V gate, 1.621 V on) |
| wakeup, slow_cold | settled in 38.4 ns, worst lv MOS in other cells (1.542 V gate, 1.573 V on) |
| power, fast_hot | power-down operating point converged, 1.386 uA in power-down at 125 C, worst gate 1.525 V (xmpl2) |
| trim, fast_hot | power-down operating point converged, code 11, 0.09% after trim, worst lv MOS in other cells (1.737 V gate, 1.621 V on) |
| loops, slow_hot | cas_bias regulator 64.4 degrees (code 0) and 60.6 degrees (code 31), was 61.8 |
| loops, fast_hot | cas_bias regulator 71.0 and 70.9 degrees |
| loops, fast_cold | cas_bias regulator 69.8 degrees at both codes |
| loops, slow_cold | cas_bias regulator 68.3 and 68.1 degrees |
| loops, tt | cas_bias regulator 68.5 and 68.3 degrees |
| startup, every corner | 0 ns |

An operating point of the same block deck with EN high at fast_hot, with the cell before and after, differs by at most 11 uV on every node voltage and 0.2 mK on every self-heating node (gcas at 1.32 V), so the sink and the CE collector voltages of the first cut still hold. The sink and collector runs were not repeated.

## Result

Taken. Every cas_bias lv MOS stays below the kit's 1.65 V rating in power-down, on EN rising and on EN falling at every corner. These devices are still above our own 1.32 V rule. Of them, only xmup at fast_hot is worse than before in the decks that were run both ways (fast_cold and fast_hot).

- xmup conducts with 1.48 V (fast_cold) and 1.49 V (fast_hot) as it turns on, because its drain starts from the power-down level near VDD and VCC - VDD is already 1.43 V. Before, it was 1.58 V and 1.35 V, the fast_hot figure being lower only because xup charged in weak inversion before the 0.3 V turn-on mark.
- xmk conducts with up to 1.46 V at fast_cold (1.48 V before, in the same deck) and 1.41 V at tt and slow_cold while the shunt catches the start-up overshoot of vcas_out (2.22 V at fast_cold).
- xmup and xmpl2 see up to 1.53 V gate to drain in power-down at fast_hot (lv_gate_power-1 to -3).
- The enable inverters see up to 1.344 V on the edges of EN, as before.
