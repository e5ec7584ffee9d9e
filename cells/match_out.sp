* match_out: output match, output collectors to RFOUT 50 ohm

.subckt match_out in out vcco gnd
xl1 in vcco coil_q15 l=61p
xc2 in out cap_cmim w=7.55u l=7.55u
xl3 out gnd coil_q15 l=88p
.ends match_out
