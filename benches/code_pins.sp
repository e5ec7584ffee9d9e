* trim code pins through kit cells, set by the parameters b4 to b0
.param b4=1 b3=0 b2=0 b1=0 b0=0
Vcode4 code4_set 0 {b4*vdd}
Vcode3 code3_set 0 {b3*vdd}
Vcode2 code2_set 0 {b2*vdd}
Vcode1 code1_set 0 {b1*vdd}
Vcode0 code0_set 0 {b0*vdd}
Xcode4 CODE4 code4_set VDD 0 sg13g2_buf_1
Xcode3 CODE3 code3_set VDD 0 sg13g2_buf_1
Xcode2 CODE2 code2_set VDD 0 sg13g2_buf_1
Xcode1 CODE1 code1_set VDD 0 sg13g2_buf_1
Xcode0 CODE0 code0_set VDD 0 sg13g2_buf_1
