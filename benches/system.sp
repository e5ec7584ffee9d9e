system: gain at 46.8 GHz after the controller's own trim, from a transient
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/trim_sequence.sp

* -30 dBm available from a 50 ohm source, on once the search has ended
.param tone_amp=20m
Vsrc src 0 dc 0 sin(0 {tone_amp} 46.8G 1640n)
Rsrc src RFIN 50
Rload RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.control
set num_threads=1
* XSPICE devices pull trtol down to 1, which stalls the HBT self-heating nodes at EN edges
set xtrtol=7
save RFOUT done code4 code3 code2 code1 code0 vdd vvcco#branch
tran 0.2n 1655n
meas tran t_done when v(done)={vdd/2} rise=1
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
wrdata rfout.txt v(RFOUT)
.endc
.end
