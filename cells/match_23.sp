* match_23: driver collector to the output-stage bases

.subckt match_23 in out vcc gnd
* collector feed and tank coil, resonates the driver output at the band
xl1 in vcc coil_q15 l=48p
* DC block, 173 fF
xc2 in out cap_cmim w=10.70u l=10.70u
* shunt coil at the core input, the DC path of that node, since the core couples each base through its own MIM
xl3 out gnd coil_q15 l=970p
.ends match_23
