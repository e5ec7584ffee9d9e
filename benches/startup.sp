startup: output-stage current and cascode bias after a 1 us ramp of VCC and VCCO, EN high
.include cells/elmpa47.sp
.include benches/code_pins.sp

* supplies, held at their corner values for the operating point and ramped from zero in the transient
.param supply_start=1
Vvcc VCC 0 pwl(0 {supply_start*vcc} 1u {vcc})
Vvcco VCCO 0 pwl(0 {supply_start*vcc} 1u {vcc})
Vvdd VDD 0 {vdd}
Ibias 0 IBIAS dc 20u

* code 16 from code_pins.sp, EN high throughout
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
* settled values, self-heating included
op
let iq_op = -i(vvcco)
let pre_op = v(xdut.vcas1)
let drv_op = v(xdut.vcas2)
let out_op = v(xdut.vcas3)
let iq_op_ma = 1000*iq_op
echo "note: settled output-stage current $&iq_op_ma mA, cascode bias $&pre_op, $&drv_op, $&out_op V"

alterparam supply_start = 0
reset
save vvcco#branch xdut.vcas1 xdut.vcas2 xdut.vcas3
* At reltol 1e-4 the VCCO current chatters by 0.2 uA while the output CBs come out of saturation
* near VCC 1.6 V, and the step falls to about 10 fs. 10% windows need far less accuracy.
option reltol=1e-3
tran 2n 1.3u

* last time each signal lies outside 10% of its settled value
let iq = -vvcco#branch
let iq_late = vecmax(time*(abs(iq - op1.iq_op) gt 0.1*abs(op1.iq_op)))
let pre_late = vecmax(time*(abs(v(xdut.vcas1) - op1.pre_op) gt 0.1*op1.pre_op))
let drv_late = vecmax(time*(abs(v(xdut.vcas2) - op1.drv_op) gt 0.1*op1.drv_op))
let out_late = vecmax(time*(abs(v(xdut.vcas3) - op1.out_op) gt 0.1*op1.out_op))
let late = max(max(iq_late, pre_late), max(drv_late, out_late))
let after_ns = 1e9*(late - 1u)
let iq_late_ns = 1e9*(iq_late - 1u)
let pre_late_ns = 1e9*(pre_late - 1u)
let drv_late_ns = 1e9*(drv_late - 1u)
let out_late_ns = 1e9*(out_late - 1u)
echo "note: last outside 10%, ns from the end of the ramp: current $&iq_late_ns, cascode bias $&pre_late_ns, $&drv_late_ns, $&out_late_ns"
meas tran iq_end avg iq from=1.25u to=1.3u
let iq_end_ma = 1000*iq_end
echo "note: output-stage current $&iq_end_ma mA at the end of the run"

* The figure is zero when everything settled before the ramp ended.
let t_settle = max(after_ns, 0)
echo "t_settle_ns = $&t_settle"
.endc
.include benches/cputime.sp
.end
