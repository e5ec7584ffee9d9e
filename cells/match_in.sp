* match_in: RFIN 50 ohm to the pre-driver base

.subckt match_in in out gnd
* shunt coil at the pad, sets the real part together with xc4 and gives RFIN a DC path
xl1 in gnd coil_q15 l=847p
* DC block, 115 fF
xc2 in n2 cap_cmim w=8.72u l=8.72u
* series coil, cancels most of the base capacitance
xl3 n2 out coil_q15 l=295p
* 32 fF shunt at the base, steps the 150 ohm base feed down towards 50 ohm
xc4 out gnd cap_cmim w=4.55u l=4.55u
.ends match_in
