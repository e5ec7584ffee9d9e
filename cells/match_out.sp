* match_out: output collectors to RFOUT 50 ohm

.subckt match_out in out vcco gnd
* collector feed and tank coil, with the feed line and xl3 it gives the collectors 85 ohm in parallel
xl1 in vcco coil_q15 l=82p
* DC block, 730 fF, nearly a short at the band
xc2 in out cap_cmim w=22u l=22u
* shunt coil at the pad, also the DC path of RFOUT
xl3 out gnd coil_q15 l=247p
.ends match_out
