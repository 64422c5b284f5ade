// Cycle-based model of the synapse, written from its equations for the channel model and the synapse testbench.
`timescale 1ns / 1ps

module synapse_model (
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

  localparam int MIDSCALE       = 64;
  localparam int REFRESH_PERIOD = 1024;
  localparam int SETTLE_CYCLES  = 128;
  localparam int HOLD_CYCLES    = 32;

  // CONFIGURATION
  logic [18:0] chain;              // {weights[7:0], bias[6:0], coupling[3:0]}

  assign cfg_out = chain[18];

  // FIELD
  function automatic int field(input logic [18:0] word, input logic [7:0] neighbours);
    int bias, coupling, sum;

    bias     = $signed(word[10:4]);
    coupling = word[3:0];
    sum      = 0;
    for (int k = 0; k < 8; k++)
      sum += (word[11 + k] == neighbours[k]) ? 1 : -1;
    return bias + coupling * sum;
  endfunction

  function automatic int saturate(input int level);
    if (level < 0)   return 0;
    if (level > 127) return 127;
    return level;
  endfunction

  // CYCLE COUNTS
  int         sync_edges;          // rising edges since rst_n rose, up to 2
  int         cycle;               // rising edges since the synchroniser released
  int         refresh_start;       // cycle on which the last ladder reset began
  int         settle_start;        // cycle on which settle was last started
  int         since_refresh;
  int         since_settle;
  int         target;              // code from the last edge outside a shift
  logic [1:0] noise_history;       // noise_en_in at the last two edges, newest in bit 0
  logic       noise_edge;

  // A ladder reset runs over five edges from the one that begins it: code 64
  // on edges 0 to 3, dac_rst on edges 1 and 2, and cmp_en low on edge 4 too.
  // The ladder reset after rst_n counts as begun on the first edge after rst_n
  // rises, and its settle starts on edge 4 of it.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_edges    = 0;
      cycle         = 0;
      refresh_start = -1;
      settle_start  = 0;
      target        = MIDSCALE;
      noise_history = 2'b00;
      chain        <= '0;
      code         <= 7'(MIDSCALE);
      dac_rst      <= 1'b1;
      settle       <= 1'b1;
      cmp_en       <= 1'b0;
      noise_en     <= 1'b0;
    end else if (sync_edges < 2) begin
      sync_edges++;
    end else begin
      cycle++;

      // refresh and settle
      if (cycle % REFRESH_PERIOD == 0) refresh_start = cycle;
      since_refresh = cycle - refresh_start;

      noise_edge = noise_history[1] ^ noise_history[0];
      if (noise_edge || (refresh_start < 0 && since_refresh == 4)) settle_start = cycle;
      since_settle = cycle - settle_start;

      // code, frozen during a shift
      if (!cfg_shift) target = saturate(MIDSCALE + field(chain, spins));
      if (cfg_shift)  chain <= {chain[17:0], cfg_in};

      // outputs
      code     <= 7'((since_refresh <= 3) ? MIDSCALE : target);
      dac_rst  <= (since_refresh == 1 || since_refresh == 2);
      settle   <= (since_settle <= SETTLE_CYCLES);   // its start edge and 128 more
      cmp_en   <= (since_refresh > 4) && (since_settle > SETTLE_CYCLES + HOLD_CYCLES);
      noise_en <= noise_history[1];

      noise_history = {noise_history[0], noise_en_in};
    end

endmodule
