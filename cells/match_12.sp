* match_12: pre-driver collector to driver base

.subckt match_12 in out vcc gnd
* collector feed and tank coil. Its loss takes up most of the pre-driver output power (about 3%
* reaches the driver at tt); this is where the surplus tt gain is dropped, linearly.
xl1 in vcc coil_q15 l=37p
* DC block and upper arm of the tapped capacitor, 400 fF
xc2 in out cap_cmim w=16.27u l=16.27u
* lower arm at the driver base, 0.98 pF
xc3 out gnd cap_cmim w=25.53u l=25.53u
.ends match_12
