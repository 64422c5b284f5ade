// Runs of the channel model: the sigmoid over a code sweep and a spin record at one code.
`timescale 1ns / 1ps

module model_run;

  localparam real PERIOD_NS     = 20.0;
  localparam int  SHIFT_SETTLE  = 4;     // cycles from the end of a shift to the new code's first evaluation

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] spins = 8'h00;
  logic       cfg_in = 1'b0;
  logic       cfg_shift = 1'b0;
  logic       noise_en_in = 1'b0;
  logic       cfg_out, spin;

  channel_model model (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in, .cfg_out, .spin
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // RUN SETTINGS
  int    first_code, last_code, evaluations, record_code, record_cycles;
  string sigmoid_path, record_path;

  initial begin
    if (!$value$plusargs("first_code=%d", first_code))     $fatal(1, "model_run: no +first_code");
    if (!$value$plusargs("last_code=%d", last_code))       $fatal(1, "model_run: no +last_code");
    if (!$value$plusargs("evaluations=%d", evaluations))   $fatal(1, "model_run: no +evaluations");
    if (!$value$plusargs("record_cycles=%d", record_cycles)) $fatal(1, "model_run: no +record_cycles");
    if (!$value$plusargs("sigmoid=%s", sigmoid_path))      $fatal(1, "model_run: no +sigmoid file");
    if (!$value$plusargs("record=%s", record_path))        $fatal(1, "model_run: no +record file");
    if (first_code < 0 || last_code > 127 || first_code > last_code)
      $fatal(1, "model_run: codes outside 0 to 127");
  end

  // CONFIGURATION
  // With every weight 0 and every neighbour at 0 all eight agree, and coupling 0 leaves
  // code = 64 + bias.
  task automatic set_code(input int target);
    logic [18:0] word;
    word = {8'h00, 7'(target - 64), 4'd0};
    for (int bit_index = 18; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      cfg_shift = 1'b1;
      cfg_in = word[bit_index];
    end
    @(negedge clk);
    cfg_shift = 1'b0;
    repeat (SHIFT_SETTLE) @(negedge clk);
    while (!model.cmp_en) @(negedge clk);
    if (model.code !== 7'(target)) $fatal(1, "model_run: code %0d after configuring %0d", model.code, target);
  endtask

  // The spin is read on the rising edge after each evaluation with cmp_en high.
  task automatic count_ones(input int wanted, output int ones);
    int taken;
    ones = 0;
    taken = 0;
    while (taken < wanted) begin
      @(negedge clk);
      if (model.cmp_en) begin
        @(posedge clk);
        ones += spin;
        taken++;
      end
    end
  endtask

  // SEQUENCE
  int sigmoid_file, record_file, ones;

  initial begin
    #1;
    noise_en_in = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    wait (model.cmp_en === 1'b1);

    // SIGMOID
    sigmoid_file = $fopen(sigmoid_path, "w");
    if (sigmoid_file == 0) $fatal(1, "model_run: cannot write %s", sigmoid_path);
    for (int sweep_code = first_code; sweep_code <= last_code; sweep_code++) begin
      set_code(sweep_code);
      count_ones(evaluations, ones);
      $fdisplay(sigmoid_file, "%0d %0d %0d", sweep_code, ones, evaluations);
    end
    $fclose(sigmoid_file);

    // SPIN RECORD
    // At the code nearest the model's threshold, one spin a clock as the neighbours see it,
    // including the cycles of a refresh in which the latch holds.
    record_code = $rtoi(model.model_threshold + 0.5);
    $display("record_code = %0d", record_code);
    set_code(record_code);
    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "model_run: cannot write %s", record_path);
    $fdisplay(record_file, "period_s = %g", PERIOD_NS * 1.0e-9);
    $fdisplay(record_file, "cycles = %0d", record_cycles);
    repeat (record_cycles) begin
      @(posedge clk);
      $fdisplay(record_file, "%0d", spin);
    end
    $fclose(record_file);

    $finish;
  end

endmodule
