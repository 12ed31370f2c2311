// Self-checking testbench of pearl_correct, driven directly and inside the real-number model.
`timescale 1ns / 1ps

module pearl_correct_tb;

  localparam real PERIOD = 50.0;
  localparam int  LATENCY = 2;        // clk_dig edges from the cycle an input is applied to its code
  localparam int  MODEL_WAKES = 2;
  localparam int  DIRECT_WAKES = 2;

  int failures = 0;
  int seed = 20;

  task automatic fail(input string path, input string text);
    failures++;
    $display("FAIL %s %0.1f ns: %s", path, $realtime, text);
  endtask

  function automatic logic [6:0] thermometer(input int level);
    thermometer = 7'((1 << level) - 1);
  endfunction

  // Counting ones is the documented reading of a word with a bubble.
  function automatic int ones(input logic [6:0] word);
    ones = $countones(word);
  endfunction

  // LEVEL COVERAGE
  // hits[path][stage][level], path 0 direct and 1 model, stage 3 the flash
  int hits [2][4][8];

  task automatic record_levels(input int path, input logic [5:0] s1, s2, s3, input logic [6:0] fl);
    hits[path][0][ones(7'(s1))]++;
    hits[path][1][ones(7'(s2))]++;
    hits[path][2][ones(7'(s3))]++;
    hits[path][3][ones(fl)]++;
  endtask

  // DIRECT PATH
  logic       clk_source = 1'b0;
  logic       clk_direct;
  logic       pd_direct = 1'b0;
  logic [5:0] s1 = '0, s2 = '0, s3 = '0;
  logic [6:0] fl = '0;
  logic [8:0] code_direct;
  logic       valid_direct;
  bit         direct_done = 0;

  pearl_correct direct (
      .clk_dig(clk_direct), .pd(pd_direct),
      .stage1(s1), .stage2(s2), .stage3(s3), .flash(fl),
      .code(code_direct), .valid(valid_direct)
  );

  wake_check #(.PATH("direct")) direct_wake (
      .clk_dig(clk_direct), .pd(pd_direct), .code(code_direct), .valid(valid_direct)
  );

  // The phase generator holds clk_dig low in power-down, so no edge reaches the registers there.
  always #(PERIOD / 2) clk_source = ~clk_source;
  assign clk_direct = clk_source & ~pd_direct;

  // Stage 1 reaches the code two edges after it is sampled, stages 2 and 3 one edge after, and
  // the flash at the same edge. Levels before the release of pd count as zero.
  int level1_last = 0, level1_before = 0, level2_last = 0, level3_last = 0;
  int direct_checked = 0;
  int expected;

  always @(posedge pd_direct) begin
    level1_last = 0;
    level1_before = 0;
    level2_last = 0;
    level3_last = 0;
  end

  always @(posedge clk_direct) begin
    if (pd_direct === 1'b0) begin
      expected = 64 * level1_before + 16 * level2_last + 4 * level3_last + ones(fl);
      record_levels(0, s1, s2, s3, fl);
      level1_before = level1_last;
      level1_last = ones(7'(s1));
      level2_last = ones(7'(s2));
      level3_last = ones(7'(s3));
      #1;
      direct_checked++;
      if (code_direct !== expected)
        fail("direct", $sformatf("code %0d, expected %0d", code_direct, expected));
    end
  end

  // Words change at the falling edge, half a cycle from the edge that samples them.
  task automatic apply(input int level1, level2, level3, level_flash);
    @(negedge clk_source);
    s1 = 6'(thermometer(level1));
    s2 = 6'(thermometer(level2));
    s3 = 6'(thermometer(level3));
    fl = thermometer(level_flash);
  endtask

  task automatic apply_random();
    apply($urandom % 7, $urandom % 7, $urandom % 7, $urandom % 8);
  endtask

  initial begin
    void'($urandom(seed));

    // pd must rise after power-up to reset the logic, then falls in the middle of a cycle
    #1 pd_direct = 1'b1;
    repeat (3) @(posedge clk_source);
    @(negedge clk_source);
    #13 pd_direct = 1'b0;
    repeat (22) apply_random();

    // every level of every stage, the others held mid-scale
    for (int level = 0; level <= 6; level++) apply(level, 3, 3, 4);
    for (int level = 0; level <= 6; level++) apply(3, level, 3, 4);
    for (int level = 0; level <= 6; level++) apply(3, 3, level, 4);
    for (int level = 0; level <= 7; level++) apply(3, 3, 3, level);

    // one stage moved for one cycle, so a stage read at the wrong edge shows
    for (int stage = 0; stage < 4; stage++) begin
      repeat (3) apply(3, 3, 3, 4);
      apply(stage == 0 ? 6 : 3, stage == 1 ? 6 : 3, stage == 2 ? 6 : 3, stage == 3 ? 7 : 4);
      repeat (3) apply(3, 3, 3, 4);
      apply(stage == 0 ? 0 : 3, stage == 1 ? 0 : 3, stage == 2 ? 0 : 3, stage == 3 ? 0 : 4);
    end
    repeat (3) apply(3, 3, 3, 4);

    // both ends of the range, which must not wrap
    repeat (4) apply(6, 6, 6, 7);
    repeat (4) apply(0, 0, 0, 0);
    repeat (4) apply(6, 6, 6, 7);

    // random words, some with bubbles
    repeat (300) begin
      @(negedge clk_source);
      s1 = 6'($urandom);
      s2 = 6'($urandom);
      s3 = 6'($urandom);
      fl = 7'($urandom);
    end
    repeat (200) apply_random();

    // power-down asserted and released in the middle of conversions
    #17 pd_direct = 1'b1;
    repeat (3) apply_random();
    #11 pd_direct = 1'b0;
    repeat (60) apply_random();

    repeat (2) @(posedge clk_source);
    direct_done = 1;
  end

  // MODEL PATH
  real        vin = 0.0;
  logic       clk = 1'b0;
  logic       pd_model = 1'b0;
  logic [5:0] stage1, stage2, stage3;
  logic [6:0] flash;
  logic       clk_dig;
  logic [8:0] code_model;
  logic       valid_model;
  bit         model_done = 0;

  pearl_adc_model model (
      .vin, .clk, .pd(pd_model),
      .stage1, .stage2, .stage3, .flash,
      .clk_dig, .code(code_model), .valid(valid_model)
  );

  wake_check #(.PATH("model")) model_wake (
      .clk_dig, .pd(pd_model), .code(code_model), .valid(valid_model)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Codes of the inputs applied, the newest first.
  int applied [$];
  int model_checked = 0;

  function automatic int ideal_code(input real v);
    real scaled;
    scaled = (v + 0.5) * 512.0;
    if (scaled < 0.0) ideal_code = 0;
    else if (scaled >= 511.0) ideal_code = 511;
    else ideal_code = int'($floor(scaled));
  endfunction

  always @(posedge clk_dig) begin
    if (pd_model === 1'b0) begin
      #1;
      record_levels(1, stage1, stage2, stage3, flash);
      if (valid_model === 1'b1) begin
        model_checked++;
        if (applied.size() <= LATENCY)
          fail("model", "valid before the pipeline holds an input");
        else if (code_model !== applied[LATENCY])
          fail("model", $sformatf("code %0d, expected %0d", code_model, applied[LATENCY]));
      end
    end
  end

  // Each input is held for one clk_dig cycle from 10 ns after its edge, and its code is noted
  // 10 ns later. Inputs sit a fraction of an LSB from the middle of a code, so rounding never
  // decides the expected code.
  always @(posedge clk_dig) begin
    #20;
    applied.push_front(ideal_code(vin));
    if (applied.size() > 8) void'(applied.pop_back());
  end

  task automatic convert(input real v);
    @(posedge clk_dig);
    #10 vin = v;
  endtask

  task automatic convert_code(input int code);
    real offset;
    offset = (int'($urandom % 61) - 30) / 100.0;
    convert((code + 0.5 + offset) / 512.0 - 0.5);
  endtask

  int order [512];
  int swap_index, swap_code;

  task automatic convert_every_code();
    foreach (order[i]) order[i] = i;
    for (int i = 511; i > 0; i--) begin
      swap_index = $urandom % (i + 1);
      swap_code = order[i];
      order[i] = order[swap_index];
      order[swap_index] = swap_code;
    end
    foreach (order[i]) convert_code(order[i]);
  endtask

  real over_range [10] = '{0.51, -0.51, 0.55, -0.55, 0.6, -0.6, 0.75, -0.75, 1.0, -1.0};

  initial begin
    #1 pd_model = 1'b1;
    repeat (3) @(posedge clk);
    #7 pd_model = 1'b0;
    repeat (25) convert_code($urandom % 512);

    convert_every_code();

    // beyond full scale, each between in-range codes
    foreach (over_range[i]) begin
      convert_code($urandom % 512);
      repeat (3) convert(over_range[i]);
    end
    repeat (4) convert(0.7);
    repeat (4) convert(-0.7);

    // power-down asserted and released in the middle of conversions
    convert_code(100);
    #9 pd_model = 1'b1;
    #(2.3 * PERIOD) pd_model = 1'b0;
    repeat (25) convert_code($urandom % 512);
    convert_every_code();

    repeat (4) @(posedge clk);
    model_done = 1;
  end

  // RESULT
  string paths [2] = '{"direct", "model"};
  string words [4] = '{"stage1", "stage2", "stage3", "flash"};

  initial begin
    wait (direct_done && model_done);

    foreach (hits[path, stage, level]) begin
      if (level <= (stage == 3 ? 7 : 6) && hits[path][stage][level] == 0)
        fail(paths[path], $sformatf("%s level %0d never reached the logic", words[stage], level));
    end
    if (direct_wake.wakes != DIRECT_WAKES)
      fail("direct", $sformatf("%0d wake-ups seen, %0d made", direct_wake.wakes, DIRECT_WAKES));
    if (model_wake.wakes != MODEL_WAKES)
      fail("model", $sformatf("%0d wake-ups seen, %0d made", model_wake.wakes, MODEL_WAKES));

    $display("direct path: %0d codes checked, model path: %0d", direct_checked, model_checked);
    $display("failures = %0d", failures + direct_wake.failures + model_wake.failures);
    $finish;
  end

  // Stops a bench that hangs, as a failure.
  initial begin
    #1ms;
    $display("FAIL bench: still running at 1 ms");
    $display("failures = %0d", failures + direct_wake.failures + model_wake.failures + 1);
    $finish;
  end

endmodule
