// Stage alignment, digital correction and the data-valid flag of pearl_adc.
`timescale 1ns / 1ps

module pearl_correct (
    input  logic       clk_dig,
    input  logic       pd,
    input  logic [5:0] stage1,    // sub-ADC1 thermometer, frozen in phi2
    input  logic [5:0] stage2,    // sub-ADC2 thermometer, frozen in phi1
    input  logic [5:0] stage3,    // sub-ADC3 thermometer, frozen in phi2
    input  logic [6:0] flash,     // flash thermometer, frozen in phi1
    output logic [8:0] code,
    output logic       valid
);

  localparam int WAKE_CYCLES = 20;

  // Counting ones keeps a bubble in a thermometer word to one level.
  function automatic logic [2:0] ones6(input logic [5:0] t);
    ones6 = 3'(t[0]) + 3'(t[1]) + 3'(t[2]) + 3'(t[3]) + 3'(t[4]) + 3'(t[5]);
  endfunction

  function automatic logic [2:0] ones7(input logic [6:0] t);
    ones7 = 3'(t[0]) + 3'(t[1]) + 3'(t[2]) + 3'(t[3]) + 3'(t[4]) + 3'(t[5]) + 3'(t[6]);
  endfunction

  // ALIGNMENT
  // At a clk_dig edge stage 1 holds sample k, stages 2 and 3 hold k-1 and
  // the flash holds k-2, so stage 1 waits two edges and stages 2 and 3 one.
  logic [2:0] level1_d1, level1_d2;
  logic [2:0] level2_d1, level3_d1;

  always_ff @(posedge clk_dig or posedge pd) begin
    if (pd) begin
      level1_d1 <= 3'd0;
      level1_d2 <= 3'd0;
      level2_d1 <= 3'd0;
      level3_d1 <= 3'd0;
    end else begin
      level1_d1 <= ones6(stage1);
      level1_d2 <= level1_d1;
      level2_d1 <= ones6(stage2);
      level3_d1 <= ones6(stage3);
    end
  end

  // CORRECTION
  // With Dn = Ln - 3 and the flash level F, 256 + 64 D1 + 16 D2 + 4 D3 + F - 4
  // folds to 64 L1 + 16 L2 + 4 L3 + F, which spans 0 to 511 without clamping.
  logic [8:0] corrected;
  assign corrected = {level1_d2, 6'd0} + {2'd0, level2_d1, 4'd0} + {4'd0, level3_d1, 2'd0}
                   + {6'd0, ones7(flash)};

  // WAKE-UP COUNT
  logic [4:0] wake_count;

  always_ff @(posedge clk_dig or posedge pd) begin
    if (pd) begin
      code       <= 9'd0;
      valid      <= 1'b0;
      wake_count <= 5'd0;
    end else begin
      code <= corrected;
      if (wake_count != 5'(WAKE_CYCLES))
        wake_count <= wake_count + 5'd1;
      valid <= (wake_count == 5'(WAKE_CYCLES));
    end
  end

endmodule
