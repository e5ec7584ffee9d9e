* elmpa47 top level

* Core feed inductance, 0.55 pH/um on the effective lengths that layout/pa_out_core.py prints
* (doc/design_notes.md, Drawn core feed). A bench can scale it with --at feed_scale.
.param feed_scale=1
.subckt elmpa47 RFIN RFOUT VCC VCCO VDD GND EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT

* rf chain
Xmin RFIN b1 GND match_in
Xpre b1 c1 vcas1 iref1 VCC GND stage_pre
Xm12 c1 b2 VCC GND match_12
Xdrv b2 c2 vcas2 iref2 VCC GND stage_drv
Xm23 c2 b3 VCC GND match_23
Xfeed_in b3 core_in coil_q15 l={feed_scale*0.55p*62.1}
Xpa core_in core_out rep vcas3 iref3 VDD en_f GND pa_out_core
Xfeed_out core_out c3 coil_q15 l={feed_scale*0.55p*60.3}
Xmout c3 RFOUT VCCO GND match_out

* bias
Xcas vcas1 vcas2 vcas3 vcdac icas VCC VDD en_f vholdc GND cas_bias
Xdac IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 en_f iref3 iref1 iref2 ihalf icas VCC VDD vholdc vcdac GND bias_dac

* trim
Xcmp rep IREF ihalf TRIM CMP_CLK CMP_OUT VCC VDD en_f GND trim_cmp

* enable filter
* 10 kohm and 0.1 pF slow the EN edges to about 1 ns. The first gate of every cell kicked its
* output up to 50 mV past a rail on the kit buffer's 0.1 ns edge while the opposite device
* conducted. The devices sit last, so the mismatch draws of the cells above keep their order.
Xenr EN en_f GND rppd w=0.5u l=19.2u b=0
Xenc en_f GND cap_cmim w=8u l=8u
* The shunt holds en_f 2% below VDD, so kicks from the first gates back into it stay below VDD.
Xens en_f GND GND rppd w=0.5u l=960u b=0
.ends elmpa47
