// Single-vector wrapper of elmpa47_ctrl for the ngspice d_cosim model
`timescale 1ns / 1ps

module elmpa47_ctrl_cosim (
    input  logic [10:0] din,
    output logic [8:0]  dout
);

  // din:  clk rst_n trim_start pa_on cmp code_load code_in[4:0]  (MSB first)
  // dout: code[4:0] en trim cmp_clk done                         (MSB first)
  elmpa47_ctrl ctrl (
      .clk       (din[10]),
      .rst_n     (din[9]),
      .trim_start(din[8]),
      .pa_on     (din[7]),
      .cmp       (din[6]),
      .code_load (din[5]),
      .code_in   (din[4:0]),
      .code      (dout[8:4]),
      .en        (dout[3]),
      .trim      (dout[2]),
      .cmp_clk   (dout[1]),
      .done      (dout[0])
  );

endmodule
