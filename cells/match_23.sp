* match_23: driver collector to the output-stage bases

.subckt match_23 in out vcc gnd
* collector feed and tank coil, resonates the driver output at the band
xl1 in vcc coil_q15 l=176p
* DC block, 52 fF, with xl1 lifts the few-ohm core input to about 400 ohm at the driver (slow_hot)
xc2 in out cap_cmim w=5.81u l=5.81u
* shunt coil at the core input, the DC path of that node, since the core couples each base through its own MIM
xl3 out gnd coil_q15 l=970p
.ends match_23
