// Power-down and wake-up checker for one instance of pearl_correct.
`timescale 1ns / 1ps

module wake_check #(
    parameter string PATH = "direct"
) (
    input logic       clk_dig,
    input logic       pd,
    input logic [8:0] code,
    input logic       valid
);

  localparam int WAKE_CYCLES = 20;

  int failures = 0;
  int wakes = 0;     // releases followed by a checked rise of valid
  int edges = 0;     // clk_dig edges since pd fell

  // OUTPUTS IN POWER-DOWN
  // Polled half-way between whole nanoseconds, so a change of pd is seen after the reset acts.
  initial begin
    #0.5;
    forever begin
      if (pd === 1'b1 && (code !== 9'd0 || valid !== 1'b0)) begin
        failures++;
        $display("FAIL %s %0.1f ns: pd high but code %b valid %b", PATH, $realtime, code, valid);
      end
      #1;
    end
  end

  // WAKE-UP COUNT
  // Valid must rise at the 21st edge after pd falls, the first one 20 whole cycles after release.
  always @(negedge pd) edges = 0;

  always @(posedge clk_dig) begin
    if (pd === 1'b0) begin
      edges++;
      #1;
      if (edges <= WAKE_CYCLES && valid !== 1'b0) begin
        failures++;
        $display("FAIL %s %0.1f ns: valid %b at edge %0d after pd fell", PATH, $realtime, valid, edges);
      end else if (edges > WAKE_CYCLES && valid !== 1'b1) begin
        failures++;
        $display("FAIL %s %0.1f ns: valid %b at edge %0d after pd fell", PATH, $realtime, valid, edges);
      end
      if (edges == WAKE_CYCLES + 1 && valid === 1'b1)
        wakes++;
    end
  end

endmodule
