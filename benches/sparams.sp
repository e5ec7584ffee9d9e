sparams: S11 and S21 across the band at the production-test bias
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/code_pins.sp

Ven en_set 0 {vdd}
Xen EN en_set VDD 0 sg13g2_buf_1
Xtrim TRIM 0 VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Cref IREF 0 1p

Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.include benches/optrim.sp
.param plot=0
.csparam plot_set={plot}

.control
op
let icc_out_ma = -1000*i(vvcco)
let code = (16*v(code4_set) + 8*v(code3_set) + 4*v(code2_set) + 2*v(code1_set) + v(code0_set))/v(VDD)
echo "icc_out_ma = $&icc_out_ma"
echo "code = $&code"
sp lin 21 46.7G 46.9G
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s21_min = vecmin(s21)
let s11_max = vecmax(s11)
echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
* 40 to 55 GHz for the datasheet's plot (make plots)
if plot_set > 0
  sp lin 31 40G 55G
  wrdata sparams_wide.txt S_1_1 S_2_1
end

* voltage gain a stage at 46.8 GHz, each with the network after it
ac lin 1 46.8G 46.8G
let g_in = db(v(xdut.b1)/v(RFIN))
let g_pre = db(v(xdut.b2)/v(xdut.b1))
let g_drv = db(v(xdut.b3)/v(xdut.b2))
let g_out = db(v(RFOUT)/v(xdut.b3))
echo "note: voltage gain a stage at 46.8 GHz, dB: input network $&g_in, pre-driver $&g_pre, driver $&g_drv, output $&g_out"
.endc
.include benches/cputime.sp
.end
