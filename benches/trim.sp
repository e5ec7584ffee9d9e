trim: output-stage quiescent current before and after the controller's search
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/trim_sequence.sp
Rin RFIN 0 50
Rout RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.control
set num_threads=1
* XSPICE devices pull trtol down to 1, which stalls the HBT self-heating nodes at EN edges
set xtrtol=7
tran 0.2n 1760n
let iout = -vvcco#branch
meas tran t_done when v(done)={vdd/2} rise=1
meas tran iq_untrimmed avg iout from=300n to=400n
meas tran iq_trimmed avg iout from=1660n to=1760n
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
wrdata iq.txt iq_untrimmed iq_trimmed
.endc
.include build/lvmos_stress.sp
.end
