* trim search from the operating point in power-down, to 9 ns after done
* A 100 ns tail after done stopped a slow_hot draw with timestep too small at every wake-up reltol.
.tran 0.2n {58*t_clk} 0 {tran_max}
.csparam plot_set={plot}
.csparam wake_set={wake_reltol}
.csparam wake_start_set={wake_start}
.csparam op_mode_set={op_mode}

.control
set num_threads=1
* XSPICE devices pull trtol down to 1, which stalls the HBT self-heating nodes
set xtrtol=7
* The wake-up, from wake_start (25 ns) to 200 ns, runs at wake_reltol and the rest at the
* configuration's 1e-4. At 1e-4
* the transient follows a 3 mV, 43 GHz ring on the driver and core collectors in 1.3 ps steps, even
* in power-down with the stages at zero current, so the ring is the integrator's (14,000 time points
* in the first 200 ns at slow_cold, 518 at 1e-3). The decisions need 1e-4: at 1e-3 the StrongARM decided
* against its inputs in a mismatch draw. scripts/trim.py tries wake-up values in turn, because the
* pre-driver CE stops some hot draws with timestep too small at one value or another, and then a
* switch at 20 or 30 ns, because some draws stop at the switch itself whatever the value.
save vvcco#branch done code4 code3 code2 code1 code0 vdd IREF VCC TRIM
* op_mode and tran_max (2 ns, or 1 ns) are scripts/trim.py's retry settings
if op_mode_set = 1
  option noopiter
end
if op_mode_set = 2
  option gmin=1e-11
end
set wake_start_value = "$&wake_start_set"
stop when time > $wake_start_value
run
* A run that stopped short is not resumed, which would retry it for tens of minutes.
let t_now = time[length(time)-1]
if t_now < wake_start_set - 0.1n
  quit
end
* Each stop is cleared before the run resumes, since it would hold at once again.
delete all
set wake_value = "$&wake_set"
option reltol=$wake_value
stop when time > 200n
resume
let t_now = time[length(time)-1]
if t_now < 199.9n
  quit
end
delete all
option reltol=1e-4
resume
let iout = -vvcco#branch
let logic_half = v(vdd)[0]/2
set logic_half_value = "$&logic_half"
meas tran t_done when v(done)=$logic_half_value rise=1
let over_vcc = 1000*(v(IREF) - v(VCC))
meas tran iref_over_vcc_mv max over_vcc
let code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let code_final = code[length(code)-1]
echo "code_final = $&code_final"
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
* search record for the datasheet's plot (make plots)
if plot_set > 0
  wrdata trim_wave.txt code iout v(TRIM)
end
.endc
