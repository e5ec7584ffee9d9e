* match_12: interstage match, pre-driver collector to driver base

.subckt match_12 in out vcc gnd
xl1 in vcc coil_q15 l=57p
xc2 in out cap_cmim w=11.31u l=11.31u
xc3 out gnd cap_cmim w=50.9u l=50.9u
.ends match_12
