// Real-number model of pearl_adc: three 2.5-bit MDACs and a 3-bit flash feeding pearl_correct.
`timescale 1ns / 1ps

module pearl_adc_model (
    input  real        vin,      // differential input in volts (full scale +-0.5 V)
    input  logic       clk,      // converter clock, 20 MHz
    input  logic       pd,       // power-down, active high, asynchronous
    output logic [5:0] stage1, stage2, stage3,   // thermometer words as pearl_correct reads them
    output logic [6:0] flash,
    output logic       clk_dig,
    output logic [8:0] code,
    output logic       valid
);

  localparam real FULL_SCALE = 0.5;
  localparam real LATCH_DELAY = 0.5;   // latch edge to a stable decision, ns
  localparam real DIG_DELAY = 4.0;     // clk falling to clk_dig rising: gap, phi2 and the 2.5 ns lag

  // PARAMETERS
  // Ideal values unless +params=FILE names a file of "name value" lines, which must then set
  // every parameter below exactly once. Lines starting with # are comments.
  real gain [1:3];               // closed-loop gain at the end of a long phase
  real cubic [1:3];              // cubic term of the transfer, V/V^3 (sampler and amplifier)
  real offset [1:3];             // output offset, V
  real dac_step [1:3];           // residue step of one DAC level, V
  real tau [1:3];                // closed-loop time constant, ns (0: settled)
  real slew [1:3];               // output slew rate, V/ns (0: no limit)
  real noise [1:3];              // input-referred rms noise of the stage, V (an estimate)
  real sub_threshold [1:3][1:6]; // sub-ADC thresholds at the stage input, V
  real flash_threshold [1:7];    // flash thresholds at the MDAC3 output, V
  real amp_time;                 // amplification phase, phase start to the next stage's sample, ns
  real sample_delay;             // clk falling to the sampling instant, ns

  integer seed;
  bit noise_on;

  localparam int COUNT = 3 * 7 + 3 * 6 + 7 + 2;
  string names [COUNT];
  bit seen [COUNT];

  function automatic string name_of(input int index);
    int stage;
    if (index < 21) begin
      stage = index / 7 + 1;
      case (index % 7)
        0: return $sformatf("mdac%0d_gain", stage);
        1: return $sformatf("mdac%0d_cubic_per_v2", stage);
        2: return $sformatf("mdac%0d_offset_v", stage);
        3: return $sformatf("mdac%0d_dac_v", stage);
        4: return $sformatf("mdac%0d_tau_ns", stage);
        5: return $sformatf("mdac%0d_slew_v_per_ns", stage);
        default: return $sformatf("mdac%0d_noise_v", stage);
      endcase
    end
    if (index < 39) return $sformatf("sub%0d_threshold%0d_v", (index - 21) / 6 + 1, (index - 21) % 6 + 1);
    if (index < 46) return $sformatf("flash_threshold%0d_v", index - 39 + 1);
    if (index == 46) return "amp_time_ns";
    return "sample_delay_ns";
  endfunction

  task automatic set_value(input int index, input real value);
    int stage;
    if (index < 21) begin
      stage = index / 7 + 1;
      case (index % 7)
        0: gain[stage] = value;
        1: cubic[stage] = value;
        2: offset[stage] = value;
        3: dac_step[stage] = value;
        4: tau[stage] = value;
        5: slew[stage] = value;
        default: noise[stage] = value;
      endcase
    end else if (index < 39) sub_threshold[(index - 21) / 6 + 1][(index - 21) % 6 + 1] = value;
    else if (index < 46) flash_threshold[index - 39 + 1] = value;
    else if (index == 46) amp_time = value;
    else sample_delay = value;
  endtask

  task automatic set_ideal();
    for (int stage = 1; stage <= 3; stage++) begin
      gain[stage] = 4.0;
      cubic[stage] = 0.0;
      offset[stage] = 0.0;
      dac_step[stage] = FULL_SCALE;
      tau[stage] = 0.0;
      slew[stage] = 0.0;
      noise[stage] = 0.0;
      for (int k = 1; k <= 6; k++)
        sub_threshold[stage][k] = (2 * k - 7) * FULL_SCALE / 8;   // +-VR/8, +-3VR/8, +-5VR/8
    end
    for (int k = 1; k <= 7; k++) flash_threshold[k] = (k - 4) * FULL_SCALE / 4;
    amp_time = 23.2;
    sample_delay = 0.0;
  endtask

  task automatic load(input string path);
    integer fd, count, index, number;
    string line, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pearl_adc_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      if (line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;   // blank line
      if (count != 2) $fatal(1, "pearl_adc_model: %s:%0d: not a 'name number' line", path, number);
      index = -1;
      for (int i = 0; i < COUNT; i++) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "pearl_adc_model: %s: unknown parameter %s", path, name);
      if (seen[index]) $fatal(1, "pearl_adc_model: %s: %s given twice", path, name);
      seen[index] = 1;
      set_value(index, value);
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "pearl_adc_model: %s: no value for %s", path, names[i]);
  endtask

  initial begin
    string path;
    for (int i = 0; i < COUNT; i++) names[i] = name_of(i);
    set_ideal();
    if ($value$plusargs("params=%s", path)) load(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
  end

  // STAGE FUNCTIONS

  function automatic real gaussian(input real sigma);
    if (!noise_on || sigma == 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic logic [5:0] sub_adc(input real v, input int stage);
    for (int k = 1; k <= 6; k++) sub_adc[k - 1] = v > sub_threshold[stage][k];
  endfunction

  function automatic logic [6:0] flash_adc(input real v);
    for (int k = 1; k <= 7; k++) flash_adc[k - 1] = v > flash_threshold[k];
  endfunction

  function automatic int ones(input logic [5:0] word);
    ones = 0;
    for (int k = 0; k < 6; k++) ones += word[k];
  endfunction

  // Final residue of an MDAC: each comparator switches its own DAC unit.
  function automatic real residue(input real v, input logic [5:0] word, input int stage);
    return gain[stage] * v + cubic[stage] * v * v * v - dac_step[stage] * (ones(word) - 3) + offset[stage];
  endfunction

  // The output starts from zero, slews until it is within slew * tau of its final value, then
  // settles with time constant tau. In the circuit the switching plates kick the output at the start
  // of the phase; with the measured time constants either start is far below an LSB by its end.
  function automatic real settle(input real target, input int stage);
    real linear_band, slewing, error;
    if (tau[stage] <= 0.0) return target;
    linear_band = slew[stage] * tau[stage];
    if (slew[stage] > 0.0 && $abs(target) > linear_band) begin
      slewing = ($abs(target) - linear_band) / slew[stage];
      if (slewing >= amp_time) return target - (target > 0 ? 1 : -1) * ($abs(target) - slew[stage] * amp_time);
      error = linear_band * $exp(-(amp_time - slewing) / tau[stage]);
      return target - (target > 0 ? error : -error);
    end
    return target * (1.0 - $exp(-amp_time / tau[stage]));
  endfunction

  // PIPELINE
  // MDAC1 and MDAC3 sample on clk falling, MDAC2 and the flash on clk rising. Each
  // residue is taken at the end of its amplification phase, the instant the next stage samples.
  real held1, held2, held3;
  logic [5:0] word1, word2, word3;

  // A negative sample delay (MDAC1 sampling ahead of the clock crossing) is taken at the edge, so
  // the input must already hold its value for that instant.
  always @(negedge clk) if (!pd) begin
    #(sample_delay > 0.0 ? sample_delay : 0.0);
    held3 = settle(residue(held2, word2, 2), 2) + gaussian(noise[3]);
    word3 = sub_adc(held3, 3);
    held1 = vin + gaussian(noise[1]);
    word1 = sub_adc(held1, 1);
    stage1 <= #(LATCH_DELAY) word1;
    stage3 <= #(LATCH_DELAY) word3;
  end

  always @(posedge clk) if (!pd) begin
    #(sample_delay > 0.0 ? sample_delay : 0.0);
    flash <= #(LATCH_DELAY) flash_adc(settle(residue(held3, word3, 3), 3));
    held2 = settle(residue(held1, word1, 1), 1) + gaussian(noise[2]);
    word2 = sub_adc(held2, 2);
    stage2 <= #(LATCH_DELAY) word2;
  end

  always @(posedge pd) begin
    stage1 <= '0;
    stage2 <= '0;
    stage3 <= '0;
    flash <= '0;
  end

  initial begin
    stage1 = '0;
    stage2 = '0;
    stage3 = '0;
    flash = '0;
    held1 = 0.0;
    held2 = 0.0;
    held3 = 0.0;
    word1 = 6'b000111;
    word2 = 6'b000111;
    word3 = 6'b000111;
  end

  // LOGIC
  assign #(DIG_DELAY) clk_dig = ~clk & ~pd;

  pearl_correct correct (
      .clk_dig(clk_dig),
      .pd     (pd),
      .stage1 (stage1),
      .stage2 (stage2),
      .stage3 (stage3),
      .flash  (flash),
      .code   (code),
      .valid  (valid)
  );

endmodule
