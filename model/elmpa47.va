// Continuous functions only: OpenVAF compiles cross, timer, transition, idtmod and absdelay, and
// gets them wrong. Every parameter comes from a block run of the transistors at the same corner
// (scripts/model.py); the defaults are the tt figures in tests/cases/model_tt.params.

`include "disciplines.vams"
`include "constants.vams"

module elmpa47(RFIN, RFOUT, VCC, VCCO, VDD, GND, EN, TRIM, CODE4, CODE3, CODE2, CODE1, CODE0,
               IREF, CMP_OUT);
  inout RFIN, RFOUT, VCC, VCCO, VDD, GND, EN, TRIM, CODE4, CODE3, CODE2, CODE1, CODE0, IREF, CMP_OUT;
  electrical RFIN, RFOUT, VCC, VCCO, VDD, GND, EN, TRIM, CODE4, CODE3, CODE2, CODE1, CODE0, IREF, CMP_OUT;
  electrical bias1, bias2, env1, env2;

  // output-stage current at code x: i_out0 + i_out1 x + i_out2 x^2 (op at codes 0, 16 and 31)
  parameter real i_out0 = 0.02155;
  parameter real i_out1 = 0.0003296;
  parameter real i_out2 = -1.704e-07;
  // VCC current: pre-driver, driver, cascode bias, DAC and replica (same ops)
  parameter real i_cc0 = 0.02117;
  parameter real i_cc1 = 0.0001056;
  parameter real i_cc2 = -4.767e-08;
  // replica current into trim_cmp, trim mode (bias blocks and core at DC)
  parameter real i_rep0 = 0.005386;
  parameter real i_rep1 = 8.241e-05;
  parameter real i_rep2 = -4.238e-08;
  // half-LSB sink on the comparator's reference side
  parameter real i_half = 4.053e-05;
  // S21 at 46.8 GHz in dB at code x (ac at codes 0, 16 and 31)
  parameter real s21_db0 = 25.78;
  parameter real s21_db1 = 0.02946;
  parameter real s21_db2 = -0.0004406;
  // AM-AM (Rapp): output amplitude at saturation and knee sharpness (two compressed tone levels)
  parameter real a_sat = 1.219 from (0:inf);
  parameter real p_rapp = 1.99 from (0.1:20);
  // enable: the bias bus charges with tau_delay and the stages turn on as it passes half way
  // (a delay of tau_delay ln 2), then the current rises with tau_rise (EN-edge transient)
  parameter real tau_delay = 3.32e-08 from (0:inf);
  parameter real tau_rise = 2.667e-09 from (0:inf);
  // switching width of the bias bus, a share of its swing
  parameter real w_on = 0.01 from (0:inf);
  // envelope detector: two poles at 3.2 GHz, 850 times below the tone's second harmonic
  parameter real tau_env = 50e-12 from (0:inf);
  // ports
  parameter real r_in = 50 from (0:inf);
  parameter real r_out = 50 from (0:inf);
  parameter real v_iref = 2.443;        // IREF pin at the comparator's balance
  parameter real r_iref = 10 from (0:inf);
  parameter real r_cmp = 1e3 from (0:inf);
  // logic pin decisions: 5% of VDD wide about VDD/2
  parameter real w_logic = 0.05 from (0:inf);
  // comparator resolution
  parameter real i_res = 0.2e-6 from (0:inf);

  real vdd, x, en, trim, on, s, i_out, i_cc, i_rep, i_ref, gain, a_in, a_lin, squeeze;

  analog function real level;
    input v, vdd, w;
    real v, vdd, w;
    level = 0.5 * (1 + tanh((v / vdd - 0.5) / w));
  endfunction

  analog begin
    vdd = max(V(VDD, GND), 0.1);
    // code and mode pins
    x = 16 * level(V(CODE4, GND), vdd, w_logic) + 8 * level(V(CODE3, GND), vdd, w_logic)
      + 4 * level(V(CODE2, GND), vdd, w_logic) + 2 * level(V(CODE1, GND), vdd, w_logic)
      + level(V(CODE0, GND), vdd, w_logic);
    en = level(V(EN, GND), vdd, w_logic);
    trim = level(V(TRIM, GND), vdd, w_logic);

    // bias after the EN edge
    I(bias1, GND) <+ V(bias1, GND) - en + tau_delay * ddt(V(bias1, GND));
    on = level(V(bias1, GND), 1, w_on);
    I(bias2, GND) <+ V(bias2, GND) - on + tau_rise * ddt(V(bias2, GND));
    s = V(bias2, GND);

    // supplies
    i_out = (i_out0 + i_out1 * x + i_out2 * x * x) * s;
    i_cc = (i_cc0 + i_cc1 * x + i_cc2 * x * x) * s;
    I(VCCO, GND) <+ i_out;
    I(VCC, GND) <+ i_cc;

    // input match
    I(RFIN, GND) <+ V(RFIN, GND) / r_in;

    // envelope of the input: mean square through two poles
    I(env1, GND) <+ V(env1, GND) - V(RFIN, GND) * V(RFIN, GND) + tau_env * ddt(V(env1, GND));
    I(env2, GND) <+ V(env2, GND) - V(env1, GND) + tau_env * ddt(V(env2, GND));
    a_in = sqrt(2 * max(V(env2, GND), 0) + 1e-24);

    // gain at the code, scaled with the bias current while it settles (gm follows current)
    gain = pow(10, (s21_db0 + s21_db1 * x + s21_db2 * x * x) / 20) * s;
    a_lin = gain * a_in;
    // the floor keeps pow's derivative finite at zero drive (power-down)
    squeeze = pow(1 + pow(a_lin * a_lin / (a_sat * a_sat) + 1e-30, p_rapp), -1 / (2 * p_rapp));

    // output: Norton source behind r_out; into a matched load V(RFOUT) = gain * V(RFIN)
    I(RFOUT, GND) <+ V(RFOUT, GND) / r_out - 2 * gain * squeeze * V(RFIN, GND) / r_out;

    // replica against IREF: CMP_OUT is high while the replica, less half an LSB, is below IREF
    i_rep = (i_rep0 + i_rep1 * x + i_rep2 * x * x) * s;
    i_ref = (V(IREF, GND) - v_iref) / r_iref;
    I(IREF, GND) <+ i_ref;
    I(CMP_OUT, GND) <+ (V(CMP_OUT, GND) - vdd * trim * 0.5 * (1 + tanh((i_ref + i_half - i_rep) / i_res)))
                       / r_cmp;
  end
endmodule
