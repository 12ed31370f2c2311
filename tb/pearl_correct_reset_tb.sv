// Reset test of pearl_correct with unknown and floating inputs around a pd pulse.
`timescale 1ns / 1ps

module pearl_correct_reset_tb;

  localparam real PERIOD = 50.0;

  logic       clk_dig = 1'bx;
  logic       pd = 1'bx;
  logic [5:0] stage1 = 'x, stage2 = 'x, stage3 = 'x;
  logic [6:0] flash = 'x;
  logic [8:0] code;
  logic       valid;

  pearl_correct dut (.clk_dig, .pd, .stage1, .stage2, .stage3, .flash, .code, .valid);

  // UNKNOWN OUTPUTS
  // Each output bit counts once, however often it is unknown.
  bit [9:0] unknown = '0;
  int checks = 0;

  task automatic check(input string when, input bit with_code);
    logic [9:0] outputs;
    outputs = {valid, code};
    checks++;
    for (int i = 0; i < 10; i++) begin
      if ((i == 9 || with_code) && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i] && i == 9)
          $display("UNKNOWN valid is %b %s", outputs[i], when);
        else if (!unknown[i])
          $display("UNKNOWN code[%0d] is %b %s", i, outputs[i], when);
        unknown[i] = 1'b1;
      end
    end
  endtask

  task automatic float_inputs(input logic value);
    stage1 = {6{value}};
    stage2 = {6{value}};
    stage3 = {6{value}};
    flash = {7{value}};
  endtask

  initial begin
    // pd rises from unknown, then from floating
    #5 pd = 1'bz;
    #5 pd = 1'b1;
    #1 check("with pd high and every other input unknown", 1);

    clk_dig = 1'bz;
    float_inputs(1'bz);
    #5 check("with pd high and every other input floating", 1);

    // clock edges in power-down, data unknown then floating
    repeat (3) begin
      #(PERIOD / 2) clk_dig = 1'b1;
      float_inputs(1'bx);
      #1 check("at a clk_dig edge with pd high", 1);
      #(PERIOD / 2 - 1) clk_dig = 1'b0;
      float_inputs(1'bz);
    end

    // release with the data still unknown, before any clock edge
    #7 pd = 1'b0;
    #1 check("after pd fell", 1);
    float_inputs(1'bx);
    #10 check("after pd fell with the data unknown", 1);

    // Codes follow unknown data from the first edge, but valid counts on.
    repeat (25) begin
      #(PERIOD / 2) clk_dig = 1'b1;
      #1 check("at a clk_dig edge after release, data unknown", 0);
      #(PERIOD / 2 - 1) clk_dig = 1'b0;
    end

    // Known data must flush the pipeline in three edges.
    stage1 = 6'b000111;
    stage2 = 6'b001111;
    stage3 = 6'b000011;
    flash = 7'b0011111;
    repeat (3) begin
      #(PERIOD / 2) clk_dig = 1'b1;
      #(PERIOD / 2) clk_dig = 1'b0;
    end
    check("three edges after the data became known", 1);

    // a second pd pulse with the clock floating
    clk_dig = 1'bz;
    float_inputs(1'bz);
    #3 pd = 1'b1;
    #1 check("with pd high again and the clock floating", 1);
    #20 pd = 1'b0;
    #1 check("after the second release", 1);

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
