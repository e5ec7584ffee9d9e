power: DC power when on, RF-supply current in power-down
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/code_pins.sp

* EN high through the bias set, low from 200 ns
Ven en_set 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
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

.control
save vvcc#branch vvcco#branch vvdd#branch VCC VDD l.xdut.xm12.xl1.lcoil#branch l.xdut.xm23.xl1.lcoil#branch
save @q.xdut.xcmp.xq_vcc1.qnpn13g2[ic] @q.xdut.xcmp.xq_vcc2.qnpn13g2[ic]
* VCC current a branch at the bias point
op
let i_pre = 1000*abs(i(l.xdut.xm12.xl1.lcoil))
let i_drv = 1000*abs(i(l.xdut.xm23.xl1.lcoil))
let i_rep = 1000*(@q.xdut.xcmp.xq_vcc1.qnpn13g2[ic] + @q.xdut.xcmp.xq_vcc2.qnpn13g2[ic])
let i_vcc = -1000*i(vvcc)
let i_rest = i_vcc - i_pre - i_drv - i_rep
echo "note: VCC branches at the bias point, mA: pre-driver $&i_pre, driver $&i_drv, replica $&i_rep, bias and control $&i_rest, total $&i_vcc"
tran 0.1n 1.2u 0 5n
meas tran icc_on avg vvcc#branch from=150n to=195n
meas tran icco_on avg vvcco#branch from=150n to=195n
meas tran idd_on avg vvdd#branch from=150n to=195n
meas tran icc_off avg vvcc#branch from=1.1u to=1.2u
meas tran icco_off avg vvcco#branch from=1.1u to=1.2u
let p_on = -1000*((icc_on + icco_on)*v(VCC)[0] + idd_on*v(VDD)[0])
let i_off = -1e6*(icc_off + icco_off)
let icc_ma = -1000*icc_on
let icco_ma = -1000*icco_on
let idd_ma = -1000*idd_on
echo "icc_on_ma = $&icc_ma"
echo "icco_on_ma = $&icco_ma"
echo "idd_on_ma = $&idd_ma"
echo "p_on_mw = $&p_on"
echo "i_vcc_off_ua = $&i_off"
.endc
.include build/lvmos_stress.sp
.include benches/cputime.sp
.end
