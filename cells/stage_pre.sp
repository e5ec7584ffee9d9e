* stage_pre: pre-driver cascode, 4 mA

.subckt stage_pre in out vcas iref vcc gnd

* cascode
* Nx=2 at 2.0 mA/emitter (31.7 mA/um2), hbt_tables CE Nx=2 J=30: fmax 440 GHz tt, 291 GHz slow_hot (peak there)
xce ce_c in ce_e gnd npn13G2 Nx=2
* Nx=2 as the CE, same density, hbt_tables CB Nx=2 J=30: fmax 431 GHz tt, 302 GHz slow_hot
xcb out cb_b ce_c gnd npn13G2 Nx=2

* emitter degeneration
* 37.5 ohm (0.15 V at 4 mA) sets the mirror ratio against the reduced-density reference. It is left
* unbypassed on purpose: the pre-driver then compresses well after the later stages, its gain moves
* less over the corners, and no emitter capacitor can turn the base resistance negative.
xre ce_e gnd gnd rppd w=8u l=0.9u

* CE collector bleed
* 100 kohm to ground keeps the CE collector defined in power-down, where it sits between two off
* HBTs at zero current and the operating point did not converge. It costs 9 uA through the CB when on.
xrbleed ce_c gnd gnd rppd w=0.5u l=192u b=0

* CB base
xrcb vcas cb_b gnd rppd w=2u l=0.5u
xccb cb_b gnd cap_cmim w=20u l=20u

* mirror reference, 0.2 mA
* Nx=1 at 3.2 mA/um2, a tenth of the CE density to save current
* Diode-connected to keep the pin low for the turn-around. The CE's base current comes out of
* the reference, 20/beta of it (about 10% at slow_hot, where beta is near 200).
xref iref ref_b ref_e gnd npn13G2 Nx=1
xrref ref_e gnd gnd rppd w=0.5u l=2.65u
xcbias iref gnd cap_cmim w=20u l=20u

* base feed
* 150 ohm at the base is also the input termination: it takes about 8 dB of gain out ahead of the
* pre-driver, so the later stages set the compression point and the input match stays low-Q.
* The reference side is scaled 20:1 like the currents so both base drops match.
xrbb_ref iref ref_b gnd rppd w=0.5u l=5.5u
xrbb iref in gnd rppd w=1u l=0.32u

* estimated wire capacitance
cw_iref iref gnd 20f
.ends stage_pre
