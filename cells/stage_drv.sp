* stage_drv: driver cascode, 8 mA

.subckt stage_drv in out vcas iref vcc gnd

* cascode
* Nx=4 at 2.0 mA/emitter (31.7 mA/um2), hbt_tables CE Nx=4 J=30: fmax 439 GHz tt, 290 GHz slow_hot (peak there)
xce ce_c in ce_e gnd npn13G2 Nx=4
* Nx=4 as the CE, same density, hbt_tables CB Nx=4 J=30: fmax 429 GHz tt, 301 GHz slow_hot
xcb out cb_b ce_c gnd npn13G2 Nx=4

* emitter degeneration
* 18.75 ohm (0.15 V at 8 mA) sets the mirror ratio against the reduced-density reference. It is left
* unbypassed, as in the pre-driver, to take gain out where the output power does not need it.
xre ce_e gnd gnd rppd w=16u l=0.9u

* CE collector bleed
* 100 kohm to ground keeps the CE collector defined in power-down, where it sits between two off
* HBTs at zero current and the operating point did not converge. It costs 9 uA through the CB when on.
xrbleed ce_c gnd gnd rppd w=0.5u l=192u b=0

* CB base
xrcb vcas cb_b gnd rppd w=2u l=0.5u
xccb cb_b gnd cap_cmim w=20u l=20u

* mirror reference, 0.4 mA
* Nx=1 at 6.3 mA/um2, a fifth of the CE density to save current
* Diode-connected to keep the pin low for the turn-around. The CE's base current comes out of
* the reference, 20/beta of it (about 10% at slow_hot, where beta is near 200).
xref iref ref_b ref_e gnd npn13G2 Nx=1
xrref ref_e gnd gnd rppd w=1u l=2.24u
xcbias iref gnd cap_cmim w=20u l=20u

* base ballast, scaled 20:1 like the currents so both base drops match
xrbb_ref iref ref_b gnd rppd w=0.5u l=21.3u
xrbb iref in gnd rppd w=0.5u l=0.82u

* estimated wire capacitance
cw_iref iref gnd 20f
.ends stage_drv
