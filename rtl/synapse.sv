// Synapse of one rudder-spin channel: king's-move multiply-accumulate into the DAC code, with reset, refresh and settle sequencing.
`timescale 1ns / 1ps

module synapse (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] spins,        // N NE E SE S SW W NW
  input  logic       cfg_in,
  input  logic       cfg_shift,
  input  logic       noise_en_in,
  output logic       cfg_out,
  output logic [6:0] code,
  output logic       dac_rst,
  output logic       cmp_en,
  output logic       settle,
  output logic       noise_en
);

  localparam logic [6:0] MIDSCALE      = 7'd64;
  localparam int         RESET_CYCLES  = 2;     // dac_rst width after a reset or refresh
  localparam int         SETTLE_CYCLES = 128;
  localparam int         HOLD_CYCLES   = 32;    // cmp_en low after settle falls
  localparam int         REFRESH_CYCLES = 1024;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // CONFIGURATION CHAIN
  // Shifted MSB first: weights[7] enters first and ends in chain[18].
  logic [18:0] chain;
  logic [7:0]  weights;
  logic [6:0]  bias;               // two's complement
  logic [3:0]  coupling;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)       chain <= '0;
    else if (cfg_shift) chain <= {chain[17:0], cfg_in};

  assign {weights, bias, coupling} = chain;
  assign cfg_out = chain[18];

  // MULTIPLY-ACCUMULATE
  // The spins arrive after the neighbours' comparators resolve, late in the
  // cycle, so only the agreement count and a select lie on their path. The
  // count is taken as two halves of four, each decoded one-hot, and their pairs
  // pick one of the nine codes, which are formed from the configuration alone.
  function automatic logic [6:0] saturate(input logic signed [10:0] level);
    if (level < 0)        return 7'd0;
    else if (level > 127) return 7'd127;
    else                  return 7'(level);
  endfunction

  function automatic logic [4:0] one_hot_count(input logic [3:0] bits);
    return 5'b00001 << (3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]));
  endfunction

  logic [7:0] agree;
  logic [4:0] low_count, high_count;   // one-hot, 0 .. 4
  logic [8:0] total;                   // one-hot, 0 .. 8
  logic [6:0] code_table [9];          // indexed by the count
  logic [6:0] target_next;

  assign agree      = weights ~^ spins;
  assign low_count  = one_hot_count(agree[3:0]);
  assign high_count = one_hot_count(agree[7:4]);

  always_comb begin
    total = '0;
    for (int low = 0; low <= 4; low++)
      for (int high = 0; high <= 4; high++)
        total[low + high] = total[low + high] | (low_count[low] & high_count[high]);
  end

  always_comb
    for (int count = 0; count <= 8; count++)
      code_table[count] = saturate(11'sd64 + 11'(signed'(bias))
                                   + 11'(2 * count - 8) * 11'(signed'({1'b0, coupling})));

  always_comb begin
    target_next = '0;
    for (int count = 0; count <= 8; count++)
      target_next = target_next | ({7{total[count]}} & code_table[count]);
  end

  // The target is frozen while the chain shifts, so a refresh inside a shift
  // still returns to the last code computed from a whole configuration.
  logic [6:0] target, target_hold;

  assign target_hold = cfg_shift ? target : target_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) target <= MIDSCALE;
    else          target <= target_hold;

  // NOISE ENABLE SYNCHRONISER
  logic [1:0] noise_pipe;
  logic       noise_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) noise_pipe <= 2'b00;
    else          noise_pipe <= {noise_pipe[0], noise_en_in};

  assign noise_edge = noise_pipe[1] ^ noise_pipe[0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) noise_en <= 1'b0;
    else          noise_en <= noise_pipe[1];

  // DAC RESET SEQUENCE
  // The code stands at midscale from one cycle before dac_rst rises until one
  // cycle after it falls, so the ladder is always captured at code 64.
  typedef enum logic [1:0] {RUN, PRE, LADDER_RESET, POST} phase_t;

  phase_t     phase, phase_next;
  logic [1:0] phase_count;
  logic [9:0] refresh_count;
  logic       from_reset;          // first ladder reset after rst_n

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) refresh_count <= '0;
    else          refresh_count <= refresh_count + 10'd1;

  always_comb begin
    phase_next = RUN;
    case (phase)
      RUN:          if (refresh_count == 10'(REFRESH_CYCLES - 1)) phase_next = PRE;
      PRE:          phase_next = LADDER_RESET;
      LADDER_RESET: if (phase_count == 2'(RESET_CYCLES - 1)) phase_next = POST;
                    else phase_next = LADDER_RESET;
      default:      phase_next = RUN;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase       <= LADDER_RESET;
      phase_count <= '0;
      from_reset  <= 1'b1;
    end else begin
      phase       <= phase_next;
      phase_count <= (phase == LADDER_RESET) ? phase_count + 2'd1 : '0;
      if (phase == POST) from_reset <= 1'b0;
    end

  // SETTLE AFTER RESET AND NOISE EDGES
  logic [7:0] settle_count;
  logic       settle_start;

  assign settle_start = (phase == POST && from_reset) || noise_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                          settle_count <= 8'(SETTLE_CYCLES);
    else if (settle_start)                 settle_count <= 8'(SETTLE_CYCLES);
    else if (from_reset)                   settle_count <= settle_count;
    else if (settle_count != 0)            settle_count <= settle_count - 8'd1;

  // HOLD AFTER SETTLE
  // The amplifier takes up to about 390 ns to come back within 1 LSB after
  // settle falls (slow transistors with low passives), so cmp_en stays low
  // for 640 ns after it.
  logic       settle_next;
  logic [5:0] hold_count;

  assign settle_next = (settle_count != 0) || settle_start || from_reset;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          hold_count <= 6'(HOLD_CYCLES);
    else if (settle_next)  hold_count <= 6'(HOLD_CYCLES);
    else if (hold_count != 0) hold_count <= hold_count - 6'd1;

  // OUTPUT REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code    <= MIDSCALE;
      dac_rst <= 1'b1;
      settle  <= 1'b1;
      cmp_en  <= 1'b0;
    end else begin
      code    <= (phase_next != RUN) ? MIDSCALE : target_hold;
      dac_rst <= (phase_next == LADDER_RESET);
      settle  <= settle_next;
      cmp_en  <= (phase_next == RUN) && (phase == RUN) && !settle_next && (hold_count == 0);
    end

endmodule
