core_ratio: output-unit current over the replica current scaled by the unit count, core alone, code 16
.include benches/harness.sp

Ven EN 0 {vdd}
Vcas vcas 0 {0.76*vcc}
Iref 0 iref dc 1.5625m
* replica collectors at their trim-mode level, output collectors at VCCO
Vrep rep 0 {vcc-0.85}
Xpa in VCCO rep vcas iref VDD EN 0 pa_out_core
Cin in 0 1p

.control
op
let iout = -i(vvcco)
let irep = -i(vrep)
let ratio_signed = 100*(iout/(4*irep) - 1)
let ratio_error = abs(ratio_signed)
echo "replica_error_pct = $&ratio_error"
echo "note: signed error $&ratio_signed %"
let iout_ma = 1000*iout
echo "iout_ma = $&iout_ma"
.endc
.include benches/cputime.sp
.end
