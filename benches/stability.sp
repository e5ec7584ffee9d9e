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

* Probe copy: the wiring of cells/elmpa47.sp with a current probe at every interstage node,
* because Rollett K of the whole chain cannot see an oscillation inside it.
Rpin pin 0 50
Rpout pout 0 50
Xpmin pin pb1 0 match_in
Xppre pb1 pc1 pvcas1 piref1 VCC 0 stage_pre
Xpm12 pc1 pb2 VCC 0 match_12
Xpdrv pb2 pc2 pvcas2 piref2 VCC 0 stage_drv
Xpm23 pc2 pb3 VCC 0 match_23
Xppa pb3 pc3 prep pvcas3 piref3 VCC VDD EN 0 pa_out_core
Xpmout pc3 pout VCCO 0 match_out
Xpcas pvcas1 pvcas2 pvcas3 VCC VDD EN 0 cas_bias
Ipbias 0 pibias dc 20u
Xpdac pibias CODE4 CODE3 CODE2 CODE1 CODE0 EN piref3 piref1 piref2 pihalf VCC VDD 0 bias_dac
Xpcmp prep pref pihalf TRIM CMP_CLK pcmp VCC VDD EN 0 trim_cmp
Cpref pref 0 1p
Cpcmp pcmp 0 5f
Iz1 0 pb1 dc 0 ac 0
Iz2 0 pc1 dc 0 ac 0
Iz3 0 pb2 dc 0 ac 0
Iz4 0 pc2 dc 0 ac 0
Iz5 0 pb3 dc 0 ac 0
Iz6 0 pc3 dc 0 ac 0

.control
op
sp dec 40 1G 100G
wrdata stability.txt S_1_1 S_2_1 S_1_2 S_2_2
let s21_468 = db(S_2_1)
meas sp s21_db find s21_468 at=46.8G
alter vport1 ac = 0
alter iz1 ac = 1
ac dec 40 1G 100G
let z1 = v(pb1)
alter iz1 ac = 0
alter iz2 ac = 1
ac dec 40 1G 100G
let z2 = v(pc1)
alter iz2 ac = 0
alter iz3 ac = 1
ac dec 40 1G 100G
let z3 = v(pb2)
alter iz3 ac = 0
alter iz4 ac = 1
ac dec 40 1G 100G
let z4 = v(pc2)
alter iz4 ac = 0
alter iz5 ac = 1
ac dec 40 1G 100G
let z5 = v(pb3)
alter iz5 ac = 0
alter iz6 ac = 1
ac dec 40 1G 100G
let z6 = v(pc3)
alter iz6 ac = 0
wrdata zprobe.txt ac1.z1 ac2.z2 ac3.z3 ac4.z4 ac5.z5 ac6.z6
.endc
.end
