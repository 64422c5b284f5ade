// Logic side of the main channel run: the synapse through reset and one group of four neighbour patterns.
`timescale 1ns / 1ps

module channel_group_logic (
  input  logic       clk,
  input  logic       spin,
  input  logic       release_in,      // rst_n rises at the falling clock edge after this
  input  logic [2:0] group,           // patterns 4 * group to 4 * group + 3
  output logic [6:0] code,
  output logic       dac_rst,
  output logic       cmp_en,
  output logic       settle,
  output logic       noise_en
);

  localparam int GROUP_SIZE = 4;
  localparam int SHIFT_WAIT = 110;  // cycles after release before the first load

  logic       rst_n;
  logic [7:0] spins = 8'h00;
  logic       cfg_in = 1'b0;
  logic       cfg_shift = 1'b0;
  logic       noise_en_in = 1'b0;
  logic       cfg_out;

  synapse dut (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in,
    .cfg_out, .code, .dac_rst, .cmp_en, .settle, .noise_en
  );

  `include "channel_patterns.svh"

  initial begin
    int first;

    rst_n = 1'b0;
    @(posedge release_in);
    first = GROUP_SIZE * group;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (SHIFT_WAIT) @(posedge clk);

    // The group's configuration is loaded during settle, so the channel
    // leaves reset straight into the first pattern's code and is first judged
    // once cmp_en rises.
    load_config(pattern_config[first], pattern_spins[first]);
    @(posedge cmp_en);
    judge(first, 1'b1);
    #(HOLD_NS - JUDGE_NS - 10 + 5);
    run_patterns(first + 1, first + GROUP_SIZE - 1);

    $display("patterns_correct = %0d", correct);
  end

endmodule
