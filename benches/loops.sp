loops: phase margin of the bias loops at a fixed trim code
.include benches/harness.sp
.include benches/code_pins.sp

* code bits from the bench parameter code
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

Ven en_set 0 {vdd}
Xen EN en_set VDD 0 sg13g2_buf_1
Xtrim TRIM 0 VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Cref IREF 0 1p
Rin RFIN 0 50
Rout RFOUT 0 50

* The copy of the macro carries a zero-volt source and a zero-ampere source at each break,
* so every loop stays closed at the operating point.
Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47_loops

.control
op
let iout_ma = -1000*i(vvcco)
echo "note: output-stage current $&iout_ma mA"
.endc
.include build/loops_macro.sp
.include benches/cputime.sp
.end
