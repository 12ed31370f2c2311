// Single-vector wrapper of pearl_correct for the ngspice d_cosim bridge.
`timescale 1ns / 1ps

module pearl_correct_cosim (
    input  logic [26:0] din,     // {pd, clk_dig, flash, stage3, stage2, stage1}
    output logic [9:0]  dout     // {valid, code}
);

  pearl_correct core (
      .clk_dig(din[25]),
      .pd     (din[26]),
      .stage1 (din[5:0]),
      .stage2 (din[11:6]),
      .stage3 (din[17:12]),
      .flash  (din[24:18]),
      .code   (dout[8:0]),
      .valid  (dout[9])
  );

endmodule
