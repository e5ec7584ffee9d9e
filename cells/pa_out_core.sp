* pa_out_core: output cascode array, sense replica and bias mirror, drawn by layout/pa_out_core.py

.subckt pa_out_core in out rep vcas iref vdd en gnd

* output units
* CE and CB each npn13G2 Nx=1 at 1.5625 mA (24.8 mA/um2), hbt_tables CE Nx=1 J=24: fmax 433 GHz tt,
* 289 GHz slow_hot, within 2% of the peak (J=36 tt, J=30 slow_hot). We stay below the peak density
* because the collector current near compression swings to twice its rest value and must stay under 3 mA.
* rppd 200 ohm emitter ballast per unit (w=2u l=1.28u), 0.6 pF bypass (5.7 ohm at 46.8 GHz)
* 200 ohm rather than 100: the unit VBE spread divided by 310 mV of drop sets the replica match
* rppd 2 kohm base ballast per unit (w=0.5u l=3.59u), 0.3 pF input coupling per unit
xce1 c1 b1 e1 gnd npn13G2 Nx=1
xcb1 out cb_b c1 gnd npn13G2 Nx=1
xre1 e1 gnd gnd rppd w=2u l=1.28u
xcre1 e1 gnd cap_cmim w=20u l=20u
xrbb1 iref b1 gnd rppd w=0.5u l=3.59u
xcin1 in b1 cap_cmim w=14u l=14u

xce2 c2 b2 e2 gnd npn13G2 Nx=1
xcb2 out cb_b c2 gnd npn13G2 Nx=1
xre2 e2 gnd gnd rppd w=2u l=1.28u
xcre2 e2 gnd cap_cmim w=20u l=20u
xrbb2 iref b2 gnd rppd w=0.5u l=3.59u
xcin2 in b2 cap_cmim w=14u l=14u

xce3 c3 b3 e3 gnd npn13G2 Nx=1
xcb3 out cb_b c3 gnd npn13G2 Nx=1
xre3 e3 gnd gnd rppd w=2u l=1.28u
xcre3 e3 gnd cap_cmim w=20u l=20u
xrbb3 iref b3 gnd rppd w=0.5u l=3.59u
xcin3 in b3 cap_cmim w=14u l=14u

xce4 c4 b4 e4 gnd npn13G2 Nx=1
xcb4 out cb_b c4 gnd npn13G2 Nx=1
xre4 e4 gnd gnd rppd w=2u l=1.28u
xcre4 e4 gnd cap_cmim w=20u l=20u
xrbb4 iref b4 gnd rppd w=0.5u l=3.59u
xcin4 in b4 cap_cmim w=14u l=14u

xce5 c5 b5 e5 gnd npn13G2 Nx=1
xcb5 out cb_b c5 gnd npn13G2 Nx=1
xre5 e5 gnd gnd rppd w=2u l=1.28u
xcre5 e5 gnd cap_cmim w=20u l=20u
xrbb5 iref b5 gnd rppd w=0.5u l=3.59u
xcin5 in b5 cap_cmim w=14u l=14u

xce6 c6 b6 e6 gnd npn13G2 Nx=1
xcb6 out cb_b c6 gnd npn13G2 Nx=1
xre6 e6 gnd gnd rppd w=2u l=1.28u
xcre6 e6 gnd cap_cmim w=20u l=20u
xrbb6 iref b6 gnd rppd w=0.5u l=3.59u
xcin6 in b6 cap_cmim w=14u l=14u

xce7 c7 b7 e7 gnd npn13G2 Nx=1
xcb7 out cb_b c7 gnd npn13G2 Nx=1
xre7 e7 gnd gnd rppd w=2u l=1.28u
xcre7 e7 gnd cap_cmim w=20u l=20u
xrbb7 iref b7 gnd rppd w=0.5u l=3.59u
xcin7 in b7 cap_cmim w=14u l=14u

xce8 c8 b8 e8 gnd npn13G2 Nx=1
xcb8 out cb_b c8 gnd npn13G2 Nx=1
xre8 e8 gnd gnd rppd w=2u l=1.28u
xcre8 e8 gnd cap_cmim w=20u l=20u
xrbb8 iref b8 gnd rppd w=0.5u l=3.59u
xcin8 in b8 cap_cmim w=14u l=14u

xce9 c9 b9 e9 gnd npn13G2 Nx=1
xcb9 out cb_b c9 gnd npn13G2 Nx=1
xre9 e9 gnd gnd rppd w=2u l=1.28u
xcre9 e9 gnd cap_cmim w=20u l=20u
xrbb9 iref b9 gnd rppd w=0.5u l=3.59u
xcin9 in b9 cap_cmim w=14u l=14u

xce10 c10 b10 e10 gnd npn13G2 Nx=1
xcb10 out cb_b c10 gnd npn13G2 Nx=1
xre10 e10 gnd gnd rppd w=2u l=1.28u
xcre10 e10 gnd cap_cmim w=20u l=20u
xrbb10 iref b10 gnd rppd w=0.5u l=3.59u
xcin10 in b10 cap_cmim w=14u l=14u

xce11 c11 b11 e11 gnd npn13G2 Nx=1
xcb11 out cb_b c11 gnd npn13G2 Nx=1
xre11 e11 gnd gnd rppd w=2u l=1.28u
xcre11 e11 gnd cap_cmim w=20u l=20u
xrbb11 iref b11 gnd rppd w=0.5u l=3.59u
xcin11 in b11 cap_cmim w=14u l=14u

xce12 c12 b12 e12 gnd npn13G2 Nx=1
xcb12 out cb_b c12 gnd npn13G2 Nx=1
xre12 e12 gnd gnd rppd w=2u l=1.28u
xcre12 e12 gnd cap_cmim w=20u l=20u
xrbb12 iref b12 gnd rppd w=0.5u l=3.59u
xcin12 in b12 cap_cmim w=14u l=14u

xce13 c13 b13 e13 gnd npn13G2 Nx=1
xcb13 out cb_b c13 gnd npn13G2 Nx=1
xre13 e13 gnd gnd rppd w=2u l=1.28u
xcre13 e13 gnd cap_cmim w=20u l=20u
xrbb13 iref b13 gnd rppd w=0.5u l=3.59u
xcin13 in b13 cap_cmim w=14u l=14u

xce14 c14 b14 e14 gnd npn13G2 Nx=1
xcb14 out cb_b c14 gnd npn13G2 Nx=1
xre14 e14 gnd gnd rppd w=2u l=1.28u
xcre14 e14 gnd cap_cmim w=20u l=20u
xrbb14 iref b14 gnd rppd w=0.5u l=3.59u
xcin14 in b14 cap_cmim w=14u l=14u

xce15 c15 b15 e15 gnd npn13G2 Nx=1
xcb15 out cb_b c15 gnd npn13G2 Nx=1
xre15 e15 gnd gnd rppd w=2u l=1.28u
xcre15 e15 gnd cap_cmim w=20u l=20u
xrbb15 iref b15 gnd rppd w=0.5u l=3.59u
xcin15 in b15 cap_cmim w=14u l=14u

xce16 c16 b16 e16 gnd npn13G2 Nx=1
xcb16 out cb_b c16 gnd npn13G2 Nx=1
xre16 e16 gnd gnd rppd w=2u l=1.28u
xcre16 e16 gnd cap_cmim w=20u l=20u
xrbb16 iref b16 gnd rppd w=0.5u l=3.59u
xcin16 in b16 cap_cmim w=14u l=14u

* output CB base
xrcb vcas cb_b gnd rppd w=2u l=0.5u
* 0.6 ohm in series with the bypass: the 16 CB bases alone show a negative real part near 45 GHz.
* Eight 5 ohm bars at the kit's least length, which the layout can draw.
xrcb_damp cb_b cb_d gnd rppd w=40u l=0.5u m=8
xccb cb_d gnd cap_cmim w=40u l=40u

* sense replica
* Four separate units, like the output units, each with its own CB at the same vcas. The kit draws
* each instance's area on its own, so four units average the replica's share of the mismatch.
* No RF here, so no emitter bypass.
xce_rep1 rc1 rb1 re1 gnd npn13G2 Nx=1
xcb_rep1 rep cbr_b rc1 gnd npn13G2 Nx=1
xre_rep1 re1 gnd gnd rppd w=2u l=1.28u
xrbb_rep1 iref rb1 gnd rppd w=0.5u l=3.59u

xce_rep2 rc2 rb2 re2 gnd npn13G2 Nx=1
xcb_rep2 rep cbr_b rc2 gnd npn13G2 Nx=1
xre_rep2 re2 gnd gnd rppd w=2u l=1.28u
xrbb_rep2 iref rb2 gnd rppd w=0.5u l=3.59u

xce_rep3 rc3 rb3 re3 gnd npn13G2 Nx=1
xcb_rep3 rep cbr_b rc3 gnd npn13G2 Nx=1
xre_rep3 re3 gnd gnd rppd w=2u l=1.28u
xrbb_rep3 iref rb3 gnd rppd w=0.5u l=3.59u

xce_rep4 rc4 rb4 re4 gnd npn13G2 Nx=1
xcb_rep4 rep cbr_b rc4 gnd npn13G2 Nx=1
xre_rep4 re4 gnd gnd rppd w=2u l=1.28u
xrbb_rep4 iref rb4 gnd rppd w=0.5u l=3.59u

xrcb_rep vcas cbr_b gnd rppd w=2u l=0.5u
xccb_rep cbr_b gnd cap_cmim w=20u l=20u

* mirror reference
* Diode-connected, so the pin sits one VBE and the ballast above ground and bias_dac's turn-around
* keeps its headroom at VCC 2.25 V. The other 20 bases draw on the reference current (1 to 10% over
* the corners); replica and output units lose alike, so the trim takes it out.
xref iref ref_b ref_e gnd npn13G2 Nx=1
xre_ref ref_e gnd gnd rppd w=2u l=1.28u
xrbb_ref iref ref_b gnd rppd w=0.5u l=3.59u
xcbus iref gnd cap_cmim w=30u l=30u

* enable
xmsw iref en_b gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xminv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xminv_n en_b en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends pa_out_core
