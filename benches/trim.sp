trim: output-stage quiescent current before and after the controller's search
.include cells/elmpa47.sp
.include benches/harness.sp
* tester clamp with a 15 mV knee at the tester current
.param clamp_n=0.02
* The tester current ramps in over 40 ns, long before the first decision at 480 ns. A 10 ns ramp
* stopped the transient with timestep too small in a slow_hot mismatch draw (pre-driver CE).
.param tester_ramp=40n
.include benches/trim_sequence.sp
Rin RFIN 0 50
Rout RFOUT 0 50

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

* The transient's own operating point, with the PA on at code 10000, gives the untrimmed figure.
* d_cosim cannot run a second analysis, so there is no separate op.
.tran 0.2n {58*t_clk+100n} 0 2n

.include build/lvmos_save.sp
.param plot=0
.csparam plot_set={plot}
.control
set num_threads=1
* XSPICE devices pull trtol down to 1, which stalls the HBT self-heating nodes
set xtrtol=7

save vvcco#branch done code4 code3 code2 code1 code0 vdd IREF VCC TRIM
run
let iout = -vvcco#branch
let iq_untrimmed = iout[0]
let t_stop = time[length(time)-1]
set t_stop_value = "$&t_stop"
let logic_half = v(vdd)[0]/2
set logic_half_value = "$&logic_half"
meas tran t_done when v(done)=$logic_half_value rise=1
let t_read = t_done + 60n
let t_early = t_done + 30n
meas tran iq_trimmed avg iout from=$&t_read to=$t_stop_value
meas tran iq_early avg iout from=$&t_early to=$&t_read
let settle_ppm = 1e6*(iq_trimmed - iq_early)/iq_trimmed
echo "note: trimmed current moved $&settle_ppm ppm between 30 to 60 ns and 60 to 110 ns after done"
let over_vcc = 1000*(v(IREF) - v(VCC))
meas tran iref_over_vcc_mv max over_vcc
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
wrdata iq.txt iq_untrimmed iq_trimmed
* search record for the datasheet's plot (make plots)
if plot_set > 0
  wrdata trim_wave.txt code iout v(TRIM)
end
.endc
.include build/lvmos_stress.sp
.include benches/cputime.sp
.end
