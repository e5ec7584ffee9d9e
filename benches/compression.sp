compression: output P1dB at 46.8 GHz from 1 dB input steps, peak VCE at full swing
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/code_pins.sp

Ven en_set 0 {vdd}
Xen EN en_set VDD 0 sg13g2_buf_1
Xtrim TRIM 0 VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Cref IREF 0 1p

* Output-referred levels: -10 dBm, then 5 to 10 dBm in 1 dB steps, then 13 dBm as the full-swing
* level, each held for t_level and read after t_settle. Vscale divides them by the small-signal
* gain found at the bias point, so every corner steps through its own 1 dB point. The bias drifts
* slowly under drive: with 4 ns levels P1dB moves less than 0.1 dB when they double (make review-r7),
* with 3 ns levels it moved 0.105 dB at slow_hot.
.param t_level=4n t_settle={t_level/3} t_step=1.25p
.func amp(p) {sqrt(0.4*pow(10, p/10))}
Vamp amp 0 pwl(0 {amp(-10)} {t_level} {amp(-10)} {t_level+10p} {amp(5)}
+ {2*t_level} {amp(5)} {2*t_level+10p} {amp(6)} {3*t_level} {amp(6)} {3*t_level+10p} {amp(7)}
+ {4*t_level} {amp(7)} {4*t_level+10p} {amp(8)} {5*t_level} {amp(8)} {5*t_level+10p} {amp(9)}
+ {6*t_level} {amp(9)} {6*t_level+10p} {amp(10)} {7*t_level} {amp(10)} {7*t_level+10p} {amp(13)})
Vscale scale 0 dc 1

* The tone record runs with the trapezoidal rule at a fixed step, which the tanks see as a tone at
* tan(pi*f*t_step)/(pi*t_step). The source is set below 46.8 GHz by that much (1.1% at 1.25 ps), so
* the circuit is driven at 46.8 GHz. Unmended, the warp detuned the tanks and slow_hot read 1.2 dB
* below the ac gain.
.param f_tone={atan(3.141592653589793*46.8e9*t_step)/(3.141592653589793*t_step)}
Bsrc tone 0 v = v(amp)*v(scale)*sin(2*pi*{f_tone}*time)
Vac src tone dc 0 ac 1
Rsrc src RFIN 50
Rload RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

* times and frequency for the control block
Vlevel_time level_time 0 {t_level}
Vsettle_time settle_time 0 {t_settle}
Vtone_ghz tone_ghz 0 {f_tone/1e9}
.tran 5p {8*t_level} 0 {t_step}

.include benches/optrim.sp
.include build/vce_save.sp

.control
save RFOUT vvcco#branch xdut.vcas3 xdut.xpa.cb_b level_time settle_time tone_ghz

* small-signal transducer gain at the trimmed bias point
op
let t_level = v(level_time)
let t_settle = v(settle_time)
let f_tone = 1e9*v(tone_ghz)
set t_level_value = "$&t_level"
set t_settle_value = "$&t_settle"
set f_tone_value = "$&f_tone"
ac lin 1 46.8G 46.8G
let gss = db(2*v(RFOUT))
echo "gss_db = $&gss"
let scale_now = exp(-ln(10)*gss/20)
set scale_value = "$&scale_now"
alter vscale dc = $scale_value
set gss_value = "$&gss"
setplot new
compose pins values -10 5 6 7 8 9 10 13
let pins = pins - $gss_value
wrdata levels.txt pins
setplot new
compose tone values $f_tone_value $gss_value $t_level_value $t_settle_value
wrdata tone.txt tone

* reltol 1e-3 leaves the step at t_step throughout, which the frequency above relies on
option method=trap
option reltol=1e-3
run
let points = length(time)
echo "note: $&points time points"
wrdata compression.txt v(RFOUT)

* bias under drive: output-stage current and cascode node, first against last level
let ivcco = -vvcco#branch
let full_swing_start = 7*$t_level_value + $t_settle_value
let full_swing_stop = 8*$t_level_value
set last_from = "$&full_swing_start"
set last_to = "$&full_swing_stop"
meas tran icco_first avg ivcco from=$t_settle_value to=$t_level_value
meas tran icco_last avg ivcco from=$last_from to=$last_to
meas tran vcas_first avg v(xdut.vcas3) from=$t_settle_value to=$t_level_value
meas tran vcas_last avg v(xdut.vcas3) from=$last_from to=$last_to
let vcb_drop = v(xdut.vcas3) - v(xdut.xpa.cb_b)
meas tran cbdrop_first avg vcb_drop from=$t_settle_value to=$t_level_value
meas tran cbdrop_last avg vcb_drop from=$last_from to=$last_to
let iq_drift = 100*(icco_last - icco_first)/icco_first
let vcas_shift_mv = 1000*(vcas_last - vcas_first)
echo "iq_drift_pct = $&iq_drift"
echo "vcas_shift_mv = $&vcas_shift_mv"
* The output CB bases are fed through xrcb (rppd 2u x 0.5u, 95 ohm), so 1 mV of drop is about 10 uA.
let cb_drop_first_mv = 1000*cbdrop_first
let cb_drop_last_mv = 1000*cbdrop_last
echo "cb_drop_first_mv = $&cb_drop_first_mv"
echo "cb_drop_last_mv = $&cb_drop_last_mv"
.endc
.include build/vce_stress.sp
.include benches/cputime.sp
.end
