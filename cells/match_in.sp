* match_in: input match, RFIN 50 ohm to the pre-driver base

.subckt match_in in out gnd
xl1 in gnd coil_q15 l=1058p
xc2 in n2 cap_cmim w=21.69u l=21.69u
xl3 n2 out coil_q15 l=504p
xc4 out gnd cap_cmim w=2.58u l=2.58u
.ends match_in
