* trim search: the transient starts from the operating point in power-down
.tran 0.2n {58*t_clk+100n} 0 2n
.csparam plot_set={plot}

.control
set num_threads=1
* XSPICE devices pull trtol down to 1, which stalls the HBT self-heating nodes
set xtrtol=7
* The wake-up, from 25 to 200 ns, runs at reltol 1e-3, and the rest at the configuration's 1e-4.
* At 1e-4 the wake-up tracked a 3 mV, 43 GHz ring at the driver collector for 13 ns after EN rose,
* in 1.3 ps steps (14,000 time points in the first 200 ns at slow_cold, 518 at 1e-3). At 1e-3
* through the search the StrongARM decided against its inputs in a mismatch draw, and in
* power-down the pre-driver CE stopped the hot corners with timestep too small.
save vvcco#branch done code4 code3 code2 code1 code0 vdd IREF VCC TRIM
stop when time > 25n
run
* Each stop is cleared before the run resumes, since it would hold at once again.
delete all
option reltol=1e-3
stop when time > 200n
resume
delete all
option reltol=1e-4
resume
let iout = -vvcco#branch
let t_stop = time[length(time)-1]
set t_stop_value = "$&t_stop"
let logic_half = v(vdd)[0]/2
set logic_half_value = "$&logic_half"
meas tran t_done when v(done)=$logic_half_value rise=1
let t_read = t_done + 60n
meas tran iq_after avg iout from=$&t_read to=$t_stop_value
let over_vcc = 1000*(v(IREF) - v(VCC))
meas tran iref_over_vcc_mv max over_vcc
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
let iq_after_ma = 1000*iq_after
echo "iq_after_ma = $&iq_after_ma"
* search record for the datasheet's plot (make plots)
if plot_set > 0
  wrdata trim_wave.txt code iout v(TRIM)
end
.endc
