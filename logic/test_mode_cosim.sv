`timescale 1ns / 1ps

// ports of test_mode packed into one vector each way for d_cosim
module test_mode_cosim (
    input  logic [4:0]  inputs,
    output logic [16:0] outputs
);

  test_mode core (
      .clk        (inputs[4]),
      .rst_n      (inputs[3]),
      .test_en    (inputs[2]),
      .cmp_i      (inputs[1]),
      .cmp_q      (inputs[0]),
      .int1_reset (outputs[16]),
      .int2_reset (outputs[15]),
      .test_sel   (outputs[14]),
      .dac_i      (outputs[13]),
      .dac_q      (outputs[12]),
      .count      (outputs[11:3]),
      .if_negative(outputs[2]),
      .done       (outputs[1]),
      .timeout    (outputs[0])
  );

endmodule
