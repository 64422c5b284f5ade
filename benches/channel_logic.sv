// Logic side of the channel testbench: the synapse through reset, both noise_en edges, the first refresh and 32 neighbour patterns.
`timescale 1ns / 1ps

module channel_logic #(
  parameter bit RELEASE_SIDE = 1'b1,  // expected spin that the settle release pushes wrong
  parameter bit REFRESH_SIDE = 1'b1   // expected spin that the refresh pushes wrong
) (
  input  logic       clk,
  input  logic       spin,
  input  logic       release_in,      // rst_n rises at the falling clock edge after this
  output logic [6:0] code,
  output logic       dac_rst,
  output logic       cmp_en,
  output logic       settle,
  output logic       noise_en
);

  localparam int PATTERNS_PER_EVENT = 4;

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

  `include "channel_patterns.svh"

  // SEQUENCE EVENTS
  // Configuration 1 puts one neighbour away from full agreement or full
  // disagreement at a field of +12 or -12.
  localparam int          SEQUENCE_CONFIG = 1;
  localparam logic [7:0]  SPINS_HIGH = 8'b0010_0110;  // field +12, code 76
  localparam logic [7:0]  SPINS_LOW  = 8'b1100_1011;  // field -12, code 52

  int sequence_correct = 0;
  int sequence_judged = 0;
  int ladder_resets = 0;

  always @(negedge dac_rst) ladder_resets++;

  function automatic logic [7:0] sequence_spins(input logic expected);
    return expected ? SPINS_HIGH : SPINS_LOW;
  endfunction

  // Spins are applied at a falling edge and the code takes them at the next
  // rising edge. The first pattern after an event must meet cmp_en rising on
  // that edge, and every pattern needs an enabled evaluation before it is judged.
  task automatic apply_and_judge(input string event_name, input int index, input logic expected,
                                 input bit first_enabled);
    realtime applied;
    int marked;
    bit timed;
    logic first_sample, second_sample;

    spins   = sequence_spins(expected);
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
    sequence_judged++;
    if (timed && first_sample === expected && second_sample === expected && evaluations > marked)
      sequence_correct++;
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
    #(HOLD_NS - JUDGE_NS - 10);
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
    spins = sequence_spins(!RELEASE_SIDE);
    repeat (5) @(posedge clk);
    @(negedge clk);
    noise_en_in = level;
    wait_hold_end();
    patterns_after(event_name, RELEASE_SIDE);
  endtask

  initial begin
    rst_n = 1'b0;
    spins = sequence_spins(!RELEASE_SIDE);
    @(posedge release_in);
    @(negedge clk);
    $display("sequence: spin %b as rst_n rises at %0t", spin, $realtime);
    rst_n = 1'b1;

    // RESET AND CONFIGURATION
    repeat (40) @(posedge clk);
    load_config(SEQUENCE_CONFIG, sequence_spins(!RELEASE_SIDE));
    wait_hold_end();
    patterns_after("reset", RELEASE_SIDE);

    // NOISE ENABLE EDGES
    noise_edge(1'b1, "noise on");
    noise_edge(1'b0, "noise off");

    // CHANNEL PATTERNS BEFORE THE REFRESH
    // The 24 patterns of configurations 0 and 2 fill the time up to the first
    // refresh, and configuration 1 returns with the low spins for it.
    @(negedge clk);
    #5;
    run_patterns(0, 15);
    run_patterns(24, 31);
    load_config(SEQUENCE_CONFIG, sequence_spins(!REFRESH_SIDE));

    // FIRST REFRESH
    // cmp_en returns two rising edges after dac_rst falls. A refresh that came
    // during the patterns above leaves the last four patterns unjudged.
    if (ladder_resets == 1) begin
      @(negedge dac_rst);
      $display("sequence: spin %b as the refresh ends at %0t", spin, $realtime);
      @(posedge clk);
      @(negedge clk);
      patterns_after("refresh", REFRESH_SIDE);
    end else
      $display("sequence: the refresh came before the channel patterns ended");

    // CHANNEL PATTERNS AFTER THE REFRESH
    @(negedge clk);
    #5;
    run_patterns(16, 23);

    $display("patterns_correct = %0d", correct);
    $display("sequence_patterns_judged = %0d", sequence_judged);
    $display("sequence_patterns_correct = %0d", sequence_correct);
  end

endmodule
