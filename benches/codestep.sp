codestep: output-stage current after the search's largest code steps, 16 to 24 and back
.include cells/elmpa47.sp
.include benches/harness.sp

Ven en_set 0 {vdd}
Xen EN en_set VDD 0 sg13g2_buf_1
Xtrim TRIM 0 VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Cref IREF 0 1p
Rin RFIN 0 50
Rout RFOUT 0 50

* code 10000, with bit 3 on from 20 to 220 ns; kit cells on the pins
Vcode4 code4_set 0 {vdd}
Vcode3 code3_set 0 pwl(0 0 20n 0 20.2n {vdd} 220n {vdd} 220.2n 0)
Xcode4 CODE4 code4_set VDD 0 sg13g2_buf_1
Xcode3 CODE3 code3_set VDD 0 sg13g2_buf_1
Xcode2 CODE2 0 VDD 0 sg13g2_buf_1
Xcode1 CODE1 0 VDD 0 sg13g2_buf_1
Xcode0 CODE0 0 VDD 0 sg13g2_buf_1

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.csparam vdd_level={vdd}

.control
set num_threads=1
save vvcco#branch
* operating points at both codes
set vdd_value = "$&vdd_level"
alter vcode3 pwl = [ 0 $vdd_value 1 $vdd_value ]
op
let i24 = -i(vvcco)
set i24_value = "$&i24"
alter vcode3 pwl = [ 0 0 20n 0 20.2n $vdd_value 220n $vdd_value 220.2n 0 ]
op
let i16 = -i(vvcco)
set i16_value = "$&i16"

* The comparator strobes 100 ns after the controller sets a trial bit.
tran 0.05n 400n 0 0.5n
let iout = -vvcco#branch
meas tran i_up find iout at=120n
meas tran i_down find iout at=320n
let up_pct = 100*abs(i_up - $i24_value)/$i24_value
let down_pct = 100*abs(i_down - $i16_value)/$i16_value
echo "note: 100 ns after each step the current is $&up_pct% (16 to 24) and $&down_pct% (24 to 16) off its operating point"
let worst = max(up_pct, down_pct)
echo "code_step_error_pct = $&worst"
.endc
.include benches/cputime.sp
.end
