* Production-test sequence run by elmpa47_ctrl in d_cosim: trim_start is high through the first
* clock edge, the search starts at the second, and done rises 56 clocks later. The including bench
* drives the macro's pins from c4_r to c0_r, en_r, trim_r and cclk_r through kit cells.
.param iref_ma=6.25
.param t_clk=20n
Vclk clk_a 0 pulse(0 {vdd} {t_clk/2} 0.2n 0.2n {t_clk/2-0.2n} {t_clk})
Vrst rstn_a 0 pwl(0 0 {t_clk/4} 0 {t_clk/4+0.2n} {vdd})
Vpaon paon_a 0 {vdd}
Vstart start_a 0 pwl(0 0 {t_clk} 0 {t_clk+0.2n} {vdd} {2*t_clk} {vdd} {2*t_clk+0.2n} 0)
* With pa_start=1 the including bench holds EN and CODE4 high through the controller's reset, so
* the transient starts from an operating point with the PA on at code 10000.
Vhold hold_a 0 pwl(0 {pa_start*vdd} {t_clk} {pa_start*vdd} {t_clk+0.2n} 0)
Vone one_a 0 {vdd}
Vzero zero_a 0 0

* tester reference current
* The tester sources IREF only while TRIM is high, from 2 ns after the search starts, and its
* compliance ends at VCC: a clamp to a rail at VCC takes whatever the pin cannot sink.
* The current follows TRIM through a 2 ns lag, so the clamp holds the pin while it falls. When it
* stopped with the 50 ps TRIM edge, the pin fell 0.6 V and drove the replica CBs 0.5 V into saturation.
Vramp ramp 0 pwl(0 0 {1.5*t_clk+2n} 0 {1.5*t_clk+2n+tester_ramp} 1)
Etester tester_in 0 TRIM 0 1
Rtester tester_in tester_on 2k
Ctester tester_on 0 1p
Biref 0 IREF i = {iref_ma*1m} * v(ramp) * max(0, min(1, v(tester_on)/{vdd}))
Vrail rail 0 {vcc}
Dclamp IREF rail clamp
* The bench that includes this file sets the clamp's emission coefficient (clamp_n), the
* current's ramp time (tester_ramp) and pa_start ahead of it.
.model clamp d(is=1e-15 n={clamp_n} eg=0 xti=0)
Cref IREF 0 1p

* comparator output through a kit cell into the controller
Xcmpbuf cmp_a CMP_OUT VDD 0 sg13g2_buf_1
abr_in [clk_a rstn_a start_a paon_a cmp_a zero_a one_a zero_a zero_a zero_a zero_a]
+ [clk_d rstn_d start_d paon_d cmp_d load_d ci4 ci3 ci2 ci1 ci0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acosim [clk_d rstn_d start_d paon_d cmp_d load_d ci4 ci3 ci2 ci1 ci0]
+ [co4 co3 co2 co1 co0 en_d trim_d cclk_d done_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/elmpa47_ctrl.vvp"]
abr_out [co4 co3 co2 co1 co0 en_d trim_d cclk_d done_d]
+ [c4_r c3_r c2_r c1_r c0_r en_r trim_r cclk_r done] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
