// Logic side of the channel sequence testbench: patterns 12 LSB from threshold on the first enabled cycle after reset, noise_en edges and a refresh.
`timescale 1ns / 1ps

module channel_sequence_logic #(
  parameter int RELEASE_NS   = 11000,  // rst_n low this long after the supplies start
  parameter bit RELEASE_SIDE = 1'b1,   // expected spin that the settle release pushes wrong
  parameter bit REFRESH_SIDE = 1'b1    // expected spin that the refresh pushes wrong
) (
  input  logic       clk,
  input  logic       spin,
  output logic [6:0] code,
  output logic       dac_rst,
  output logic       cmp_en,
  output logic       settle,
  output logic       noise_en
);

  localparam int PATTERNS_PER_EVENT = 4;
  localparam int HOLD_NS  = 250;
  localparam int JUDGE_NS = 200;

  logic       rst_n;
  logic [7:0] spins;
  logic       cfg_in = 1'b0;
  logic       cfg_shift = 1'b0;
  logic       noise_en_in = 1'b0;
  logic       cfg_out;

  synapse dut (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in,
    .cfg_out, .code, .dac_rst, .cmp_en, .settle, .noise_en
  );

  // CONFIGURATION
  // Weights 0011_0110, bias 0, coupling 2: one neighbour away from full
  // agreement or full disagreement gives a field of +12 or -12.
  localparam logic [18:0] CONFIG_WORD = {8'b0011_0110, 7'sd0, 4'd2};
  localparam logic [7:0]  SPINS_HIGH  = 8'b0010_0110;  // field +12, code 76
  localparam logic [7:0]  SPINS_LOW   = 8'b1100_1011;  // field -12, code 52

  function automatic logic [7:0] pattern_spins(input logic expected);
    return expected ? SPINS_HIGH : SPINS_LOW;
  endfunction

  // EVALUATIONS
  // The comparator decides while clk is low, with the cmp_en registered at the
  // rising edge before.
  int evaluations = 0;

  always @(negedge clk)
    if (cmp_en === 1'b1) evaluations++;

  // SEQUENCE
  int correct = 0;
  int judged = 0;

  task automatic load_config(input logic [18:0] word);
    for (int bit_index = 18; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      cfg_shift = 1'b1;
      cfg_in    = word[bit_index];
    end
    @(negedge clk);
    cfg_shift = 1'b0;
    cfg_in    = 1'b0;
  endtask

  // Spins are applied at a falling edge and the code takes them at the next
  // rising edge. The first pattern after an event must meet cmp_en rising on
  // that edge, and every pattern needs an enabled evaluation before it is judged.
  task automatic apply_and_judge(input string event_name, input int index, input logic expected,
                                 input bit first_enabled);
    realtime applied;
    int marked;
    bit timed;
    logic first_sample, second_sample;

    spins   = pattern_spins(expected);
    applied = $realtime;
    timed   = !first_enabled || cmp_en === 1'b0;
    @(posedge clk);
    #1;
    if (first_enabled && cmp_en !== 1'b1) timed = 1'b0;
    marked = evaluations;
    #(JUDGE_NS - ($realtime - applied));
    first_sample = spin;
    #10;
    second_sample = spin;
    judged++;
    if (timed && first_sample === expected && second_sample === expected && evaluations > marked)
      correct++;
    $display("sequence %s pattern %0d: code %0d, spin %b then %b, expected %b, %0d evaluations",
             event_name, index, code, first_sample, second_sample, expected, evaluations - marked);
    if (!timed) $display("sequence %s pattern %0d: not applied on the first enabled cycle", event_name, index);
  endtask

  task automatic patterns_after(input string event_name, input logic first_expected);
    apply_and_judge(event_name, 0, first_expected, 1'b1);
    for (int index = 1; index < PATTERNS_PER_EVENT; index++) begin
      #(HOLD_NS - JUDGE_NS - 10);
      @(negedge clk);
      apply_and_judge(event_name, index, first_expected ^ index[0], 1'b0);
    end
  endtask

  // Falling edge before the rising edge on which cmp_en comes back after settle
  task automatic wait_hold_end;
    @(negedge settle);
    $display("sequence: spin %b as settle falls", spin);
    repeat (dut.HOLD_CYCLES - 1) @(posedge clk);
    @(negedge clk);
    $display("sequence: spin %b at the end of the hold", spin);
  endtask

  task automatic noise_edge(input logic level, input string event_name);
    spins = pattern_spins(!RELEASE_SIDE);
    repeat (5) @(posedge clk);
    @(negedge clk);
    noise_en_in = level;
    wait_hold_end();
    patterns_after(event_name, RELEASE_SIDE);
  endtask

  initial begin
    rst_n = 1'b0;
    spins = pattern_spins(!RELEASE_SIDE);
    #(RELEASE_NS);
    @(negedge clk);
    $display("sequence: spin %b as rst_n rises", spin);
    rst_n = 1'b1;

    // RESET AND CONFIGURATION
    repeat (40) @(posedge clk);
    load_config(CONFIG_WORD);
    wait_hold_end();
    patterns_after("reset", RELEASE_SIDE);

    // NOISE ENABLE EDGES
    noise_edge(1'b1, "noise on");
    noise_edge(1'b0, "noise off");

    // FIRST REFRESH
    // cmp_en returns two rising edges after dac_rst falls.
    spins = pattern_spins(!REFRESH_SIDE);
    @(negedge dac_rst);
    @(posedge clk);
    @(negedge clk);
    patterns_after("refresh", REFRESH_SIDE);

    $display("patterns_judged = %0d", judged);
    $display("patterns_correct = %0d", correct);
  end

endmodule
