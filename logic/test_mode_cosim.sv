`timescale 1ns / 1ps

// ports of test_mode packed into one vector each way for d_cosim
module test_mode_cosim (
    input  logic [11:0] inputs,
    output logic [22:0] outputs
);

  test_mode core (
      .clk        (inputs[11]),
      .rst_n      (inputs[10]),
      .test_en    (inputs[9]),
      .cmp_i      (inputs[8]),
      .cmp_q      (inputs[7]),
      .trim_en    (inputs[6]),
      .trim_load  (inputs[5]),
      .trim_in    (inputs[4:0]),
      .int1_reset (outputs[22]),
      .int2_reset (outputs[21]),
      .test_sel   (outputs[20]),
      .dac_i      (outputs[19]),
      .dac_q      (outputs[18]),
      .count      (outputs[17:9]),
      .if_negative(outputs[8]),
      .done       (outputs[7]),
      .timeout    (outputs[6]),
      .trim       (outputs[5:1]),
      .trim_fail  (outputs[0])
  );

endmodule
