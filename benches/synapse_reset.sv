// Reset test of the synapse in Icarus: every output known from reset onward, starting with every register and input unknown.
`timescale 1ns / 1ps

module synapse_reset;

  localparam int PERIOD_NS  = 20;
  localparam int RUN_CYCLES = 3000;      // past the second refresh

  logic       clk;
  logic       rst_n;
  logic [7:0] spins;
  logic       cfg_in;
  logic       cfg_shift;
  logic       noise_en_in;

  logic       cfg_out, dac_rst, cmp_en, settle, noise_en;
  logic [6:0] code;

  synapse dut (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in,
    .cfg_out, .code, .dac_rst, .cmp_en, .settle, .noise_en
  );

  // CHECK POINTS
  // Outputs are read on every falling clock edge, midway between their updates.
  // Counting starts when rst_n is asserted, before the clock starts and with
  // the other inputs unknown, because the reset is asynchronous and must set
  // every output by itself. The first check point is the clock leaving X.
  int unknown_bits = 0;
  int check_points = 0;
  bit counting = 1'b0;

  always @(negedge clk)
    if (counting) begin
      logic [11:0] outputs;
      int          unknown;

      outputs = {code, cfg_out, dac_rst, cmp_en, settle, noise_en};
      unknown = 0;
      for (int index = 0; index < 12; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
      if (unknown > 0 && unknown_bits < 60) $display("%0d ns: unknown outputs %b", $time, outputs);
      unknown_bits += unknown;
      check_points++;
    end

  // SEQUENCE
  initial begin
    #15 rst_n = 1'b0;
    counting = 1'b1;
    #5 clk = 1'b0;
    fork
      forever #(PERIOD_NS / 2) clk = ~clk;
    join_none
    repeat (5) @(negedge clk);

    // The release comes in the middle of a shift, so that the code is frozen
    // at the value that the reset left.
    spins       = 8'b0110_1100;
    cfg_in      = 1'b1;
    cfg_shift   = 1'b1;
    noise_en_in = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    for (int index = 0; index < 40; index++) begin
      cfg_in = index % 3 == 0;
      @(negedge clk);
    end
    cfg_shift = 1'b0;
    cfg_in    = 1'b0;

    // moving spins, a noise edge and two refreshes
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      spins = spins ^ 8'(cycle * 29);
      if (cycle == 400) noise_en_in = 1'b1;
      @(negedge clk);
    end

    if (check_points < RUN_CYCLES) $fatal(1, "only %0d check points", check_points);
    $display("outputs checked at %0d falling edges", check_points);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
