// Self-checking testbench of the synapse: the RTL against its model on every cycle, and the sequence rules on the RTL alone.
`timescale 1ns / 1ps

module synapse_bench;

  localparam int PERIOD_NS      = 20;
  localparam int REFRESH_PERIOD = 1024;
  localparam int SETTLE_CYCLES  = 128;
  localparam int HOLD_CYCLES    = 32;
  localparam int RANDOM_CYCLES  = 24000;
  localparam int REPORT_LIMIT   = 30;      // failures printed in full

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] spins = '0;
  logic       cfg_in = 1'b0;
  logic       cfg_shift = 1'b0;
  logic       noise_en_in = 1'b0;

  logic       cfg_out, dac_rst, cmp_en, settle, noise_en;
  logic [6:0] code;
  logic       model_cfg_out, model_dac_rst, model_cmp_en, model_settle, model_noise_en;
  logic [6:0] model_code;

  synapse dut (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in,
    .cfg_out, .code, .dac_rst, .cmp_en, .settle, .noise_en
  );

  synapse_model model (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in,
    .cfg_out(model_cfg_out), .code(model_code), .dac_rst(model_dac_rst),
    .cmp_en(model_cmp_en), .settle(model_settle), .noise_en(model_noise_en)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // WATCHDOG
  initial begin
    #(PERIOD_NS * 200000);
    $fatal(1, "testbench did not finish");
  end

  // FAILURES
  int errors = 0;
  int checked = 0;
  int hand_checks = 0;

  task automatic fail(input string what);
    errors++;
    if (errors <= REPORT_LIMIT) $display("%0d ns: %s", $time, what);
    if (errors == REPORT_LIMIT) $display("further failures are counted but not printed");
  endtask

  task automatic compare(input string name, input logic [6:0] rtl_value, input logic [6:0] model_value);
    if (rtl_value !== model_value)
      fail($sformatf("%s is %0d in the RTL and %0d in the model", name, rtl_value, model_value));
  endtask

  // INPUTS AT EACH EDGE
  // The monitor below runs on the falling edge, when the stimulus also moves,
  // so it reads the inputs as the rising edge before saw them.
  logic        shift_at_edge = 1'b0;
  logic        noise_at_edge = 1'b0;
  logic        noise_changed = 1'b0;
  logic [2:0]  noise_seen = '0;           // noise_en_in at the last three edges
  int          release_edges = 0;         // rising edges since rst_n rose
  logic [18:0] shifted = '0;              // bits that the chain should hold
  logic        reset_at_edge = 1'b1;
  logic        reset_seen = 1'b0;

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    shifted    = '0;
  end

  always @(posedge clk) begin
    shift_at_edge = cfg_shift;
    reset_at_edge = !rst_n;
    noise_changed = (noise_en_in !== noise_at_edge);
    noise_at_edge = noise_en_in;
    noise_seen    = {noise_seen[1:0], noise_en_in};
    if (!rst_n) release_edges = 0;
    else begin
      // The chain stays cleared for the two edges of the reset synchroniser.
      if (release_edges >= 2 && cfg_shift) shifted = {shifted[17:0], cfg_in};
      release_edges++;
    end
  end

  // REFRESH TIMING
  // dac_rst still holds its value from the edge before, so a rise seen here
  // happened one edge ago, and the next refresh begins 1023 edges after it.
  int   edges = 0;                        // rising edges since the start
  int   next_refresh = -1;                // edge on which a refresh begins
  logic dac_before = 1'b0;

  always @(posedge clk) begin
    edges++;
    if (dac_rst === 1'b1 && dac_before === 1'b0 && rst_n) next_refresh = edges - 1 + REFRESH_PERIOD - 1;
    if (!rst_n) next_refresh = -1;
    dac_before = dac_rst;
  end

  // SEQUENCE MONITOR
  // Each sample is judged one cycle late, because the code must already be
  // 64 one cycle before dac_rst rises.
  logic [3:0] dac_history = '0;           // newest in bit 0
  logic [3:0] reset_history = '0;
  logic [6:0] last_code;
  logic       last_cmp_en, last_settle, last_shift, last_noise_en;
  int         samples = 0;
  int         settle_low_run = 0;         // samples with settle low, up to the judged one
  int         settle_due = 0;             // samples that must still show settle high
  int         high_run = 0;               // samples of the current dac_rst pulse
  int         since_dac = 0;              // samples since dac_rst was last high
  int         last_rise = -1;             // sample of the last refresh rise
  logic       pulse_after_reset = 1'b0;
  int         since_release = 0;
  logic [6:0] frozen_code;
  logic       frozen_valid = 1'b0;
  logic       window;

  always @(negedge clk) begin
    logic reset_now;

    reset_now = reset_seen || reset_at_edge;
    reset_seen = 1'b0;

    // model comparison
    compare("code", code, model_code);
    compare("dac_rst", dac_rst, model_dac_rst);
    compare("cmp_en", cmp_en, model_cmp_en);
    compare("settle", settle, model_settle);
    compare("noise_en", noise_en, model_noise_en);
    compare("cfg_out", cfg_out, model_cfg_out);
    if (!reset_now) checked++;

    // chain contents
    if (cfg_out !== shifted[18]) fail($sformatf("cfg_out is %b where the chain's last bit is %b", cfg_out, shifted[18]));

    dac_history   = {dac_history[2:0], dac_rst === 1'b1};
    reset_history = {reset_history[2:0], reset_now};
    samples++;
    since_release = reset_now ? 0 : since_release + 1;

    // refresh period and width
    if (reset_now) begin
      last_rise         = -1;
      pulse_after_reset = 1'b1;
    end
    if (dac_history[0]) begin
      high_run++;
      since_dac = 0;
      if (!dac_history[1] && !reset_now) begin
        if (last_rise >= 0 && samples - last_rise != REFRESH_PERIOD)
          fail($sformatf("dac_rst rose %0d cycles after the last refresh", samples - last_rise));
        last_rise = samples;
      end
    end else begin
      if (dac_history[1]) begin
        if (!reset_history[1] && !pulse_after_reset && high_run != 2)
          fail($sformatf("dac_rst was high for %0d cycles", high_run));
        if (pulse_after_reset) settle_due = SETTLE_CYCLES + 1;
        pulse_after_reset = 1'b0;
      end
      high_run = 0;
      since_dac++;
      if (since_dac == REFRESH_PERIOD) fail("no refresh within 1024 cycles");
    end

    // settle length
    if (settle_due > 0) begin
      if (settle !== 1'b1) fail("settle fell within 128 cycles of its start");
      settle_due--;
    end
    if (noise_changed && !reset_now) settle_due = SETTLE_CYCLES;

    // noise enable
    if (since_release > 4 && noise_seen[0] === noise_seen[1] && noise_seen[1] === noise_seen[2]
        && noise_en !== noise_seen[0])
      fail("noise_en does not follow noise_en_in");
    if (samples > 1 && noise_en !== last_noise_en && settle !== 1'b1)
      fail("noise_en changed with settle low");

    // judged sample
    if (samples > 2) begin
      window = dac_history[1] || dac_history[2] || (dac_history[0] && !reset_history[0]);

      if (window && last_code !== 7'd64) fail($sformatf("code %0d next to dac_rst", last_code));
      if (window && last_cmp_en !== 1'b0) fail("cmp_en high next to dac_rst");
      if (last_settle !== 1'b0) settle_low_run = 0;
      else settle_low_run++;
      if (last_settle !== 1'b0 && last_cmp_en !== 1'b0) fail("cmp_en high during settle");
      if (last_settle === 1'b0 && settle_low_run <= HOLD_CYCLES && last_cmp_en !== 1'b0)
        fail($sformatf("cmp_en high %0d cycles after settle fell", settle_low_run));
      if (settle_low_run > HOLD_CYCLES && dac_history == 4'b0000 && reset_history == 4'b0000
          && last_cmp_en !== 1'b1)
        fail("cmp_en low after the hold, away from any refresh");

      // A refresh may pass inside a shift, but the code must come back to the
      // value it had before the shift.
      if (reset_history[1]) frozen_valid = 1'b0;
      else if (window) begin
        if (!last_shift) frozen_valid = 1'b0;
      end else if (last_shift) begin
        if (frozen_valid && last_code !== frozen_code)
          fail($sformatf("code moved from %0d to %0d during a shift", frozen_code, last_code));
        frozen_code  = last_code;
        frozen_valid = 1'b1;
      end else begin
        frozen_code  = last_code;
        frozen_valid = 1'b1;
      end
    end

    last_code     = code;
    last_cmp_en   = cmp_en;
    last_settle   = settle;
    last_shift    = shift_at_edge;
    last_noise_en = noise_en;
  end

  // STIMULUS HELPERS
  // Every task starts and ends just after a falling edge.
  function automatic logic [18:0] config_word(input logic [7:0] weights, input int bias, input int coupling);
    return {weights, 7'(bias), 4'(coupling)};
  endfunction

  // Spins with exactly the given number of neighbours agreeing with the weights,
  // the disagreeing ones turned around the ring.
  function automatic logic [7:0] neighbours(input logic [7:0] weights, input int agreeing, input int turn);
    logic [7:0] disagree;

    disagree = 8'hFF << agreeing;
    turn     = turn % 8;
    disagree = (disagree << turn) | (disagree >> (8 - turn));
    return weights ^ disagree;
  endfunction

  function automatic int expected_code(input int bias, input int coupling, input int agreeing);
    int level;

    level = 64 + bias + coupling * (2 * agreeing - 8);
    return level < 0 ? 0 : level > 127 ? 127 : level;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic load(input logic [18:0] value);
    for (int index = 18; index >= 0; index--) begin
      cfg_shift = 1'b1;
      cfg_in    = value[index];
      @(negedge clk);
    end
    cfg_shift = 1'b0;
    cfg_in    = 1'b0;
  endtask

  // The code may stand at 64 for a refresh before it shows the value.
  task automatic expect_code(input int value);
    int waited;

    waited = 0;
    @(negedge clk);
    while (code !== 7'(value) && code === 7'd64 && waited < 5) begin
      @(negedge clk);
      waited++;
    end
    hand_checks++;
    if (code !== 7'(value)) fail($sformatf("code %0d where %0d was expected", code, value));
  endtask

  task automatic sweep(input logic [7:0] weights, input int bias, input int coupling, input int turn);
    load(config_word(weights, bias, coupling));
    for (int agreeing = 0; agreeing <= 8; agreeing++) begin
      spins = neighbours(weights, agreeing, turn + agreeing);
      expect_code(expected_code(bias, coupling, agreeing));
    end
  endtask

  task automatic wait_cmp_en(input int limit);
    int waited;

    waited = 0;
    while (cmp_en !== 1'b1 && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (cmp_en !== 1'b1) fail($sformatf("cmp_en still low after %0d cycles", limit));
  endtask

  // cmp_en falls only on the edge after the toggle is sampled.
  task automatic toggle_noise;
    noise_en_in = ~noise_en_in;
    cycles(3);
  endtask

  task automatic wait_settle_low(input int limit);
    int waited;

    waited = 0;
    while (settle !== 1'b0 && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (settle !== 1'b0) fail($sformatf("settle still high after %0d cycles", limit));
  endtask

  // Returns when the next rising edge lies the given number of edges before
  // the first edge of a refresh (negative: after it).
  task automatic align_to_refresh(input int lead);
    int waited, remaining;

    waited = 0;
    while (next_refresh < 0 && waited < 2 * REFRESH_PERIOD) begin
      @(negedge clk);
      waited++;
    end
    if (next_refresh < 0) fail("no refresh found");
    remaining = next_refresh - lead - edges - 1;
    while (remaining < 0) remaining += REFRESH_PERIOD;
    cycles(remaining);
  endtask

  task automatic pulse_reset(input int length);
    #3 rst_n = 1'b0;
    @(negedge clk);
    cycles(length);
    rst_n = 1'b1;
  endtask

  // DIRECTED CASES
  localparam logic [7:0] FIXED_SPINS = 8'b1011_0010;
  localparam logic [18:0] WORD_A = {FIXED_SPINS, 7'sd10, 4'd3};    // all agree, code 98
  localparam logic [18:0] WORD_B = {~FIXED_SPINS, -7'sd20, 4'd5};  // none agree, code 4

  int EXTREME_COUPLINGS [6] = '{0, 1, 2, 7, 8, 15};

  // Edges from the first shifted bit to the first edge of the refresh. The
  // shift starts within the refresh, or the refresh begins on its first bit,
  // within it, on its last bit, or just after it.
  int SHIFT_LEADS [9] = '{-3, -1, 0, 1, 9, 17, 18, 19, 20};

  integer seed = 7919;
  int     shift_left;

  initial begin
    // first word during settle
    cycles(4);
    rst_n = 1'b1;
    cycles(20);
    spins = FIXED_SPINS;
    load(WORD_A);
    wait_cmp_en(200);
    expect_code(98);

    // saturation at both ends
    sweep(8'b1100_1010, 63, 0, 0);
    sweep(8'b1100_1010, 62, 0, 1);
    sweep(8'b0110_1001, 56, 1, 2);
    sweep(8'b0110_1001, 63, 15, 3);
    sweep(8'b1001_0110, -64, 0, 4);
    sweep(8'b1001_0110, -63, 0, 5);
    sweep(8'b0011_1100, -57, 1, 6);
    sweep(8'b0011_1100, -64, 15, 7);
    sweep(8'b1111_0000, 0, 8, 0);
    sweep(8'b0000_1111, 0, 9, 3);

    // every coupling value
    for (int coupling = 0; coupling < 16; coupling++) begin
      sweep(8'b1010_0110 ^ 8'(coupling * 37), 0, coupling, coupling);
      sweep(8'b0101_1001 ^ 8'(coupling * 11), -23 + 3 * coupling, coupling, coupling + 4);
    end

    // bias extremes
    for (int step = 0; step < 6; step++) begin
      sweep(8'b1110_0100, -64, EXTREME_COUPLINGS[step], step);
      sweep(8'b0001_1011, 63, EXTREME_COUPLINGS[step], step + 3);
    end

    // shifts across a refresh
    spins = FIXED_SPINS;
    load(WORD_A);
    for (int step = 0; step < 9; step++) begin
      align_to_refresh(SHIFT_LEADS[step]);
      if (step % 2 == 0) begin
        load(WORD_B);
        expect_code(4);
      end else begin
        load(WORD_A);
        expect_code(98);
      end
    end

    // noise edges in run, settle and hold
    wait_cmp_en(300);
    cycles(10);
    toggle_noise;
    wait_cmp_en(400);
    cycles(10);
    noise_en_in = ~noise_en_in;
    cycles(60);
    toggle_noise;
    wait_cmp_en(400);
    noise_en_in = ~noise_en_in;
    cycles(3);
    wait_settle_low(200);
    cycles(10);
    toggle_noise;
    wait_cmp_en(400);
    noise_en_in = ~noise_en_in;
    cycles(1);
    toggle_noise;
    wait_cmp_en(400);

    // noise edges near refreshes
    for (int lead = 3; lead >= -5; lead -= 2) begin
      align_to_refresh(lead);
      toggle_noise;
      wait_cmp_en(400);
    end
    for (int lead = SETTLE_CYCLES + HOLD_CYCLES - 2; lead <= SETTLE_CYCLES + HOLD_CYCLES + 4; lead += 2) begin
      align_to_refresh(lead);
      toggle_noise;
      wait_cmp_en(400);
    end

    // reset within a shift
    noise_en_in = 1'b1;
    fork
      load(WORD_B);
      begin
        cycles(7);
        pulse_reset(3);
      end
    join
    cycles(30);
    load(WORD_B);
    wait_cmp_en(300);
    expect_code(4);

    // reset within a refresh, then a glitch
    align_to_refresh(-1);
    pulse_reset(2);
    cycles(40);
    #3 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    cycles(20);
    load(WORD_A);
    wait_cmp_en(300);
    expect_code(98);

    // SEEDED RANDOM CASES
    shift_left = 0;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if (shift_left > 0) begin
        cfg_shift = 1'b1;
        cfg_in    = $random(seed);
        shift_left--;
      end else begin
        cfg_shift = 1'b0;
        cfg_in    = $random(seed);
        if ($unsigned($random(seed)) % 48 == 0)
          shift_left = ($unsigned($random(seed)) % 4 == 0) ? 1 + $unsigned($random(seed)) % 40 : 19;
      end
      if ($random(seed) & 1) spins = $random(seed);
      if ($unsigned($random(seed)) % 400 == 0) noise_en_in = ~noise_en_in;
      if ($unsigned($random(seed)) % 8000 == 0) pulse_reset(1 + $unsigned($random(seed)) % 4);
      else @(negedge clk);
    end
    cfg_shift = 1'b0;
    cycles(4);

    $display("hand-computed codes checked: %0d", hand_checks);
    $display("errors = %0d", errors);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
