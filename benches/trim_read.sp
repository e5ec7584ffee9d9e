* operating points with EN high and TRIM low, code 10000 and then the searched code
.control
set num_threads=1
save vvcco#branch code4 code3 code2 code1 code0 vdd EN TRIM
dc vselect 0 1 1
let iq = -i(vvcco)
let pins = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let en_level = v(EN)/v(vdd)
let trim_level = v(TRIM)/v(vdd)
wrdata read.txt iq pins en_level trim_level
.endc
