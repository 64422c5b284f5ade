// Logic side of the channel testbench: the synapse under test, driven through its configuration chain and judged on the analog spin.
`timescale 1ns / 1ps

module channel_logic #(
  parameter int RELEASE_NS = 11000  // rst_n low this long after the supplies start
) (
  input  logic       clk,
  input  logic       spin,
  output logic [6:0] code,
  output logic       dac_rst,
  output logic       cmp_en,
  output logic       settle,
  output logic       noise_en
);

  localparam int PATTERNS   = 32;
  localparam int HOLD_NS    = 250;
  localparam int JUDGE_NS   = 200;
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

  // CONFIGURATIONS
  // {weights, bias, coupling}; the fields below follow from these by hand.
  logic [18:0] config_word [3] = '{
    {8'b1100_1010, 7'sd0,  4'd7},
    {8'b0011_0110, 7'sd0,  4'd2},
    {8'b1001_0111, -7'sd5, 4'd15}
  };

  // PATTERNS
  // Every field lies at least 12 codes from threshold, the first leaves reset
  // straight into code 120, and pattern 16 has field +12.
  logic [1:0] pattern_config [PATTERNS] = '{
    0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
    1, 1, 1, 1, 1, 1, 1, 1, 2, 2, 2, 2, 2, 2, 2, 2
  };

  logic [7:0] pattern_spins [PATTERNS] = '{
    8'b11001010, 8'b00110101, 8'b11001011, 8'b00110111, 8'b11011000, 8'b00011101, 8'b10011011, 8'b00101001,
    8'b11001010, 8'b01010001, 8'b01111010, 8'b10110101, 8'b11001000, 8'b00110101, 8'b11101110, 8'b10100101,
    8'b00100110, 8'b11001011, 8'b00110110, 8'b11001001, 8'b00110111, 8'b11001000, 8'b00110110, 8'b11001001,
    8'b10010111, 8'b01101000, 8'b10011010, 8'b10101010, 8'b11011111, 8'b01101101, 8'b00010111, 8'b01111000
  };

  int pattern_field [PATTERNS] = '{
      56,  -56,   42,  -42,   28,  -28,   14,  -14,
      56,  -14,   14,  -42,   42,  -56,   28,  -28,
      12,  -12,   16,  -16,   12,  -12,   16,  -16,
     115, -125,   25,  -35,   55,  -65,   85,  -95
  };

  // EVALUATIONS
  // The comparator decides while clk is low, with the cmp_en registered at the
  // rising edge before.
  int evaluations = 0;

  always @(negedge clk)
    if (cmp_en === 1'b1) evaluations++;

  // SEQUENCE
  int correct = 0;

  // New spins arrive with the first shifted bit, so no code is formed from
  // the old configuration and the new neighbours.
  task automatic load_config(input logic [18:0] word, input logic [7:0] next_spins);
    for (int bit_index = 18; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      cfg_shift = 1'b1;
      cfg_in    = word[bit_index];
      spins     = next_spins;
    end
    @(negedge clk);
    cfg_shift = 1'b0;
    cfg_in    = 1'b0;
    #5;
  endtask

  // A pattern counts only if the comparator evaluated with cmp_en high after
  // the code took it, at the first rising edge after the pattern was applied
  // unless the code is already in place.
  task automatic judge(input int index, input bit code_ready);
    realtime applied;
    int marked;
    logic expected, first_sample, second_sample;

    applied = $realtime;
    if (!code_ready) @(posedge clk);
    marked = evaluations;
    #(JUDGE_NS - ($realtime - applied));
    first_sample = spin;
    #10;
    second_sample = spin;
    expected = (pattern_field[index] > 0);
    if (first_sample === expected && second_sample === expected && evaluations > marked) correct++;
    $display("channel pattern %0d: field %0d, code %0d, spin %b then %b, expected %b, %0d evaluations",
             index, pattern_field[index], code, first_sample, second_sample, expected, evaluations - marked);
  endtask

  initial begin
    rst_n = 1'b0;
    #(RELEASE_NS);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (SHIFT_WAIT) @(posedge clk);

    // The first configuration is loaded during settle, so the channel leaves
    // reset straight into code 120 and is first judged once cmp_en rises.
    load_config(config_word[pattern_config[0]], pattern_spins[0]);
    @(posedge cmp_en);
    $display("cmp_en rises at %0t", $realtime);
    judge(0, 1'b1);

    // The rest are applied 5 ns after a clock edge, clear of the synapse's
    // sampling edge.
    #(HOLD_NS - JUDGE_NS - 10 + 5);

    for (int index = 1; index < PATTERNS; index++) begin
      if (pattern_config[index] != pattern_config[index - 1])
        load_config(config_word[pattern_config[index]], pattern_spins[index]);
      else
        spins = pattern_spins[index];

      judge(index, 1'b0);
      #(HOLD_NS - JUDGE_NS - 10);
    end

    $display("patterns_correct = %0d", correct);
  end

endmodule
