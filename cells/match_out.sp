* match_out: output collectors to RFOUT 50 ohm

.subckt match_out in out vcco gnd
* collector feed and tank coil. With xc2 and xl3 it sets about 8 + j25 ohm at the core port, behind
* the feed line, or 85 ohm in parallel at the collectors
xl1 in vcco coil_q15 l=82p
* DC block, 730 fF, large enough to be nearly a short at the band
xc2 in out cap_cmim w=22u l=22u
* shunt coil at the pad, also the DC path of RFOUT
xl3 out gnd coil_q15 l=247p
.ends match_out
