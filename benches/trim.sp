trim: output-stage quiescent current before and after the controller's search
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/trim_sequence.sp
Rin RFIN 0 50
Rout RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.control
set num_threads=1
tran 0.2n 2000n
let iout = -vvcco#branch
meas tran t_done when v(done)={vdd/2} rise=1
meas tran iq_untrimmed avg iout from=450n to=550n
meas tran iq_trimmed avg iout from=1900n to=2000n
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
wrdata iq.txt iq_untrimmed iq_trimmed
.endc
.include build/lvmos_stress.sp
.end
