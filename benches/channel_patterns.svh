// CONFIGURATIONS
// {weights, bias, coupling}; the fields below follow from these by hand.
localparam int CONFIGS = 3;

logic [18:0] config_word [CONFIGS] = '{
  {8'b1100_1010, 7'sd0,  4'd7},
  {8'b0011_0110, 7'sd0,  4'd2},
  {8'b1001_0111, -7'sd5, 4'd15}
};

// PATTERNS
// Every field lies at least 12 codes from threshold, pattern 0 drives code 120,
// and pattern 16 has field +12.
localparam int PATTERNS = 32;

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

localparam int HOLD_NS  = 250;
localparam int JUDGE_NS = 200;

// EVALUATIONS
// The comparator decides while clk is low, with the cmp_en registered at the
// rising edge before.
int evaluations = 0;

always @(negedge clk)
  if (cmp_en === 1'b1) evaluations++;

// CHANNEL PATTERNS
int correct = 0;
int loaded = -1;

// New spins arrive with the first shifted bit, so no code is formed from
// the old configuration and the new neighbours.
task automatic load_config(input int index, input logic [7:0] next_spins);
  for (int bit_index = 18; bit_index >= 0; bit_index--) begin
    @(negedge clk);
    cfg_shift = 1'b1;
    cfg_in    = config_word[index][bit_index];
    spins     = next_spins;
  end
  @(negedge clk);
  cfg_shift = 1'b0;
  cfg_in    = 1'b0;
  loaded    = index;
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

// Patterns are applied 5 ns after a clock edge, clear of the synapse's
// sampling edge, and held 250 ns each.
task automatic run_patterns(input int first, input int last);
  for (int index = first; index <= last; index++) begin
    if (pattern_config[index] != loaded)
      load_config(pattern_config[index], pattern_spins[index]);
    else
      spins = pattern_spins[index];
    judge(index, 1'b0);
    #(HOLD_NS - JUDGE_NS - 10);
  end
endtask
