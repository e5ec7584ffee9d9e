gaincode: S21 at 46.8 GHz and output current against code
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
.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 0 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = $vdd_value
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 1 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = 0
alter vcode1 dc = $vdd_value
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 2 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $vdd_value
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 4 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $vdd_value
alter vcode4 dc = 0
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 8 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = $vdd_value
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 16 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = $vdd_value
alter vcode1 dc = $vdd_value
alter vcode2 dc = $vdd_value
alter vcode3 dc = $vdd_value
alter vcode4 dc = $vdd_value
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 31 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = $vdd_value
alter vcode1 dc = $vdd_value
alter vcode2 dc = 0
alter vcode3 dc = $vdd_value
alter vcode4 dc = 0
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 11 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $vdd_value
alter vcode4 dc = $vdd_value
op
let icco = -1000*i(vvcco)
let icc = -1000*i(vvcc)
set icco_v = "$&icco"
set icc_v = "$&icc"
ac lin 1 46.8G 46.8G
let g = db(2*v(RFOUT))
echo "note: code 24 iout_ma $icco_v icc_ma $icc_v s21_db $&g"
.endc
.end
