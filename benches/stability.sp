stability: Rollett K and delta from 1 to 100 GHz, and interstage resonances, at a fixed trim code
.include cells/elmpa47.sp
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

Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

* AC current probes at every interstage node of the macro itself, because Rollett K of the whole
* chain cannot see an oscillation inside it
Iz1 0 xdut.b1 dc 0 ac 0
Iz2 0 xdut.c1 dc 0 ac 0
Iz3 0 xdut.b2 dc 0 ac 0
Iz4 0 xdut.c2 dc 0 ac 0
Iz5 0 xdut.b3 dc 0 ac 0
Iz6 0 xdut.c3 dc 0 ac 0

.control
op
sp dec 40 1G 100G
wrdata stability.txt S_1_1 S_2_1 S_1_2 S_2_2
alter vport1 ac = 0
alter iz1 ac = 1
ac dec 40 1G 100G
let z1 = v(xdut.b1)
alter iz1 ac = 0
alter iz2 ac = 1
ac dec 40 1G 100G
let z2 = v(xdut.c1)
alter iz2 ac = 0
alter iz3 ac = 1
ac dec 40 1G 100G
let z3 = v(xdut.b2)
alter iz3 ac = 0
alter iz4 ac = 1
ac dec 40 1G 100G
let z4 = v(xdut.c2)
alter iz4 ac = 0
alter iz5 ac = 1
ac dec 40 1G 100G
let z5 = v(xdut.b3)
alter iz5 ac = 0
alter iz6 ac = 1
ac dec 40 1G 100G
let z6 = v(xdut.c3)
alter iz6 ac = 0
wrdata zprobe.txt ac1.z1 ac2.z2 ac3.z3 ac4.z4 ac5.z5 ac6.z6
.endc
.include benches/cputime.sp
.end
