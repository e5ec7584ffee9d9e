* match_out: output collectors to RFOUT 50 ohm

.subckt match_out in out vcco gnd
* collector feed and tank coil. With xc2 and xl3 it sets a load of about 26 + j19 ohm at the
* collectors, 40 ohm in parallel once the collector capacitance is resonated
xl1 in vcco coil_q15 l=37.8p
* DC block, 73 fF
xc2 in out cap_cmim w=6.93u l=6.93u
* shunt coil at the pad, also the DC path of RFOUT
xl3 out gnd coil_q15 l=247p
.ends match_out
