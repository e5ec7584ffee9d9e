wakeup: output-stage current after EN rises, no RF
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/code_pins.sp

* EN is held high for the bias set at DC, then the transient starts low and rises at 50 ns
.param en_dc=1
Ven en_set 0 pwl(0 {en_dc*vdd} 50n {en_dc*vdd} 50.1n {vdd})
Xen EN en_set VDD 0 sg13g2_buf_1
Xtrim TRIM 0 VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Cref IREF 0 1p
Rin RFIN 0 50
Rout RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.include benches/optrim.sp
.include build/lvmos_save.sp

* A code of 0 to 31 replaces the searched one (peak current rows at the ends of the DAC range).
.param code=-1
.csparam code_set={code}

.control
save vvcco#branch EN
if code_set >= 0
  let bit4 = floor(code_set/16)
  let bit3 = floor(code_set/8) - 2*floor(code_set/16)
  let bit2 = floor(code_set/4) - 2*floor(code_set/8)
  let bit1 = floor(code_set/2) - 2*floor(code_set/4)
  let bit0 = code_set - 2*floor(code_set/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
end

* settled output-stage current, self-heating included, from the operating point with EN high
op
let iq_dc = -i(vvcco)
set iq_value = "$&iq_dc"
setplot new
compose settled values $iq_value
wrdata settled.txt settled
alterparam en_dc = 0
reset
tran 0.05n 400n
let iout = -vvcco#branch
wrdata wake.txt v(EN) iout
meas tran iq_settled avg iout from=350n to=400n
let iq_ma = 1000*iq_settled
echo "iq_settled_ma = $&iq_ma"

* peak collector current per output emitter at the EN edge, 16 emitters
meas tran iq_peak max iout from=50n to=400n
let i_emitter_peak = 1000*iq_peak/16
echo "i_emitter_peak_ma = $&i_emitter_peak"
.endc
.include build/lvmos_stress.sp
.include benches/cputime.sp
.end
