# lv_vds_on_power, attempt 1: a resistor for the late pull-down enable

bias_dac's late pull-down enable (enbd) was an inverter from EN with a weak PMOS (XPE4, 0.15/1.5 um) so that the pin pull-downs wait a few ns after EN falls. When EN falls in about 0.1 ns, the NMOS (XNE4) turns off and its channel charge and the PMOS gate capacitance pull enbd below ground. At fast_cold enbd reached -90 mV at 200.2 ns while XPE4 already had 1.17 V of gate drive, so XPE4 conducted with 1.41 V drain-source.

## Change

XPE4 is replaced by XRE4, 250 um of rppd (about 130 kohm) from enb to enbd. No lv MOS has its drain on enbd any more except XNE4, which only sees the small negative swing. enbd rises a little later than before (0.47 V at 1.4 ns and 1.01 V at 5.4 ns after EN falls, against 0.49 V at 1.1 ns and 1.02 V at 3.2 ns with XPE4), and nothing flows in it while EN is high, because enb is then at ground.

## Run

    signoff sim -j 1 signoff/elmpa47.toml power --corner fast_cold --out build/sim/a1_power_fc

Per-device figures come from a copy of the run deck that writes the saved nodes to a raw file.

| Figure (power bench, fast_cold, schematic) | Before | After |
|---|---|---|
| lv_vds_on_max_v | 1.4096 V (XPE4) | 1.3763 V (trim_cmp xinv_b.xn) |
| i_vcc_off_ua at 125 C | 1.4505 uA | 1.4505 uA |

## Result

XPE4 is off the list, and the row moved to 1.376 V. It is now set by the EN edge itself. Each first gate on EN kicks its output up to 50 mV past a rail through its gate-drain capacitance while the opposite device already has 0.3 V of drive (trim_cmp xnand_b and xinv_b, the enable inverters of every cell and pa_out_core's xminv). Taken.
