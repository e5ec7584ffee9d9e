* trim bench circuit; scripts/trim.py sets read=0 for the search, read=1 and code_read for the reads

* tester clamp with a 15 mV knee at the tester current
.param clamp_n=0.02
* The tester current ramps in over 40 ns, long before the first decision at 480 ns. A 10 ns ramp
* stopped the transient with timestep too small in a slow_hot mismatch draw (pre-driver CE).
.param tester_ramp=40n
* production test: the PA is off until trim_start, and the controller raises EN
.param pa_start=0
Rin RFIN 0 50
Rout RFOUT 0 50

* controller outputs drive the macro pins through kit cells
* Each code line and EN also takes a bench override, low through the search. In the reads, select
* at 0 sets code 10000 and at 1 the searched code, both with EN high. ngspice splices a braced
* expression into a B-source as text, so each difference has parentheses of its own.
Vselect select 0 0
Bforce4 force4 0 v = {read*vdd}*(1 - v(select) + v(select)*{floor(code_read/16)})
Bforce3 force3 0 v = {read*vdd}*v(select)*({floor(code_read/8) - 2*floor(code_read/16)})
Bforce2 force2 0 v = {read*vdd}*v(select)*({floor(code_read/4) - 2*floor(code_read/8)})
Bforce1 force1 0 v = {read*vdd}*v(select)*({floor(code_read/2) - 2*floor(code_read/4)})
Bforce0 force0 0 v = {read*vdd}*v(select)*({code_read - 2*floor(code_read/2)})
Vforce_en force_en 0 {read*vdd}
Xb4 CODE4 c4_r force4 VDD 0 sg13g2_or2_1
Xb3 CODE3 c3_r force3 VDD 0 sg13g2_or2_1
Xb2 CODE2 c2_r force2 VDD 0 sg13g2_or2_1
Xb1 CODE1 c1_r force1 VDD 0 sg13g2_or2_1
Xb0 CODE0 c0_r force0 VDD 0 sg13g2_or2_1
Xben EN en_r force_en VDD 0 sg13g2_or2_1
Xbtr TRIM trim_r VDD 0 sg13g2_buf_1
Xbck CMP_CLK cclk_r VDD 0 sg13g2_buf_1

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47
