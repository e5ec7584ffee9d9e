system: gain at 46.8 GHz after the controller's own trim, from a transient
.include cells/elmpa47.sp
.include benches/harness.sp
* A 40 mV clamp knee. With the trim bench's 15 mV knee the trapezoidal steps stopped at fast_cold
* at the end of a clock edge, and with this knee the trim bench's gear steps stopped in one draw.
.param clamp_n=0.05
* The trim bench's 40 ns tester ramp stopped this bench at slow_cold and fast_cold.
.param tester_ramp=10n
* PA on at code 10000 from the transient's operating point
.param pa_start=1
.include benches/trim_sequence.sp

* controller outputs drive the macro pins through kit cells
Xb4 CODE4 c4_r hold_a VDD 0 sg13g2_or2_1
Xb3 CODE3 c3_r VDD 0 sg13g2_buf_1
Xb2 CODE2 c2_r VDD 0 sg13g2_buf_1
Xb1 CODE1 c1_r VDD 0 sg13g2_buf_1
Xb0 CODE0 c0_r VDD 0 sg13g2_buf_1
Xben EN en_r hold_a VDD 0 sg13g2_or2_1
Xbtr TRIM trim_r VDD 0 sg13g2_buf_1
Xbck CMP_CLK cclk_r VDD 0 sg13g2_buf_1

* -30 dBm available from a 50 ohm source, on once the search has ended
* The tone's amplitude ramps up over 0.2 ns. Started at full slope, it stopped the trapezoidal
* step on the extracted core's small wiring capacitors (timestep too small at the replica CB).
.param tone_amp=20m tone_start={58*t_clk}
Bsrc src 0 V = tone_amp*sin(2*pi*46.8G*(time-tone_start))*(time > tone_start)*min(1, (time-tone_start)/0.2n)
Rsrc src RFIN 50
Rload RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.tran 0.2n {58*t_clk+2n} 0 2n

.control
set num_threads=1
* The trapezoidal rule has no numerical damping, and the tone's time steps are set by trtol 1
* (XSPICE's own value), because the rule's frequency warp at longer steps detunes the tanks.
option method=trap
save RFOUT done code4 code3 code2 code1 code0 vdd
run
let logic_half = v(vdd)[0]/2
set logic_half_value = "$&logic_half"
meas tran t_done when v(done)=$logic_half_value rise=1
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
let points = length(time)
echo "note: $&points time points"
wrdata rfout.txt v(RFOUT)
.endc
.include benches/cputime.sp
.end
