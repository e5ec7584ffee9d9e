* Production-test sequence run by elmpa47_ctrl in d_cosim. The code is loaded to 10000 and the
* PA turned on at 60 ns (the untrimmed figure is read from 300 to 400 ns), the search starts at
* 420 ns with IREF sourced into its pin, and the trimmed figure is read once done has risen.
* PA_ON stays high until IREF is gone, because the interface has no path for IREF while off.
.param iref_ma=3.125
Vclk clk_a 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Vrst rstn_a 0 pwl(0 0 40n 0 40.2n {vdd})
Vpaon paon_a 0 pwl(0 0 60n 0 60.2n {vdd})
Vload load_a 0 pwl(0 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0)
Vstart start_a 0 pwl(0 0 420n 0 420.2n {vdd} 460n {vdd} 460.2n 0)
Vone one_a 0 {vdd}
Vzero zero_a 0 0

* tester reference current, 1 pF on the pin
Iref 0 IREF pwl(0 0 380n 0 400n {iref_ma*1m} 1620n {iref_ma*1m} 1630n 0)
Cref IREF 0 1p

* comparator output through a kit cell into the controller
Xcmpbuf cmp_a CMP_OUT VDD 0 sg13g2_buf_1
abr_in [clk_a rstn_a start_a paon_a cmp_a load_a one_a zero_a zero_a zero_a zero_a]
+ [clk_d rstn_d start_d paon_d cmp_d load_d ci4 ci3 ci2 ci1 ci0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acosim [clk_d rstn_d start_d paon_d cmp_d load_d ci4 ci3 ci2 ci1 ci0]
+ [co4 co3 co2 co1 co0 en_d trim_d cclk_d done_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/elmpa47_ctrl.vvp"]
abr_out [co4 co3 co2 co1 co0 en_d trim_d cclk_d done_d]
+ [c4_r c3_r c2_r c1_r c0_r en_r trim_r cclk_r done] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* controller outputs drive the macro pins through kit cells
Xb4 CODE4 c4_r VDD 0 sg13g2_buf_1
Xb3 CODE3 c3_r VDD 0 sg13g2_buf_1
Xb2 CODE2 c2_r VDD 0 sg13g2_buf_1
Xb1 CODE1 c1_r VDD 0 sg13g2_buf_1
Xb0 CODE0 c0_r VDD 0 sg13g2_buf_1
Xben EN en_r VDD 0 sg13g2_buf_1
Xbtr TRIM trim_r VDD 0 sg13g2_buf_1
Xbck CMP_CLK cclk_r VDD 0 sg13g2_buf_1
