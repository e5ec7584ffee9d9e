refpins: headroom from each mirror reference pin to VCC at codes 0, 16 and 31, EN high
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/code_pins.sp

Ven en_set 0 {vdd}
Xen EN en_set VDD 0 sg13g2_buf_1
Xtrim TRIM 0 VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Cref IREF 0 1p
Rin RFIN 0 50
Rout RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.control
set num_threads=1
set margin = 10

* code 0
alterparam b4 = 0
reset
op
let out0 = v(VCC) - v(xdut.iref3)
let pre0 = v(VCC) - v(xdut.iref1)
let drv0 = v(VCC) - v(xdut.iref2)
let icco0 = -1000*i(vvcco)
set iout0 = "$&icco0"
echo "note: code 0, VCC less pin, V: output $&out0, pre-driver $&pre0, driver $&drv0; output stage $&icco0 mA"
let margin = $margin
let margin = (margin + out0 - abs(margin - out0))/2
let margin = (margin + pre0 - abs(margin - pre0))/2
let margin = (margin + drv0 - abs(margin - drv0))/2
set margin = "$&margin"

* code 16
alterparam b4 = 1
reset
op
let out16 = v(VCC) - v(xdut.iref3)
let pre16 = v(VCC) - v(xdut.iref1)
let drv16 = v(VCC) - v(xdut.iref2)
let icco16 = -1000*i(vvcco)
echo "note: code 16, VCC less pin, V: output $&out16, pre-driver $&pre16, driver $&drv16; output stage $&icco16 mA"
let margin = $margin
let margin = (margin + out16 - abs(margin - out16))/2
let margin = (margin + pre16 - abs(margin - pre16))/2
let margin = (margin + drv16 - abs(margin - drv16))/2
set margin = "$&margin"

* code 31
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
op
let out31 = v(VCC) - v(xdut.iref3)
let pre31 = v(VCC) - v(xdut.iref1)
let drv31 = v(VCC) - v(xdut.iref2)
let icco31 = -1000*i(vvcco)
echo "note: code 31, VCC less pin, V: output $&out31, pre-driver $&pre31, driver $&drv31; output stage $&icco31 mA"
let margin = $margin
let margin = (margin + out31 - abs(margin - out31))/2
let margin = (margin + pre31 - abs(margin - pre31))/2
let margin = (margin + drv31 - abs(margin - drv31))/2
set margin = "$&margin"

echo "pin_headroom_v = $margin"
echo "iout_code0_ma = $iout0"
echo "iout_code31_ma = $&icco31"
.endc
.include benches/cputime.sp
.end
