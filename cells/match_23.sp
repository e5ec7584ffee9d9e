* match_23: interstage match, driver collector to output-stage bases

.subckt match_23 in out vcc gnd
xl1 in vcc coil_q15 l=111p
xc2 in out cap_cmim w=12.87u l=12.87u
xl3 out gnd coil_q15 l=639p
.ends match_23
