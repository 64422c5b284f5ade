// Real-number model of one rudder-spin channel: the synapse's code, the DAC's level, the amplified noise and the comparator's decision each clock.
`timescale 1ns / 1ps

module channel_model #(
  parameter int NOISE_ORDER = 16      // autoregressive order of the sampled noise
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] spins,           // N NE E SE S SW W NW
  input  logic       cfg_in,
  input  logic       cfg_shift,
  input  logic       noise_en_in,
  output logic       cfg_out,
  output logic       spin
);

  localparam int  CODES           = 128;
  localparam int  MAX_NOISE_POINTS = 1024;
  localparam int  SUBSTEPS        = 64;      // per interval of the noise table
  localparam real PI              = 3.14159265358979;

  // SYNAPSE
  logic [6:0] code;
  logic       dac_rst, cmp_en, settle, noise_en;

  synapse_model synapse (
    .clk, .rst_n, .spins, .cfg_in, .cfg_shift, .noise_en_in,
    .cfg_out, .code, .dac_rst, .cmp_en, .settle, .noise_en
  );

  // BLOCK FIGURES
  // Read from the file named by +parameters: the DAC's level after a refresh for every code, the
  // amplifier's quiescent output, the comparator's trip point (vdac - vamp at which it turns to 1)
  // and the chain's output noise density.
  real period_s;
  real vamp_quiescent;
  real comparator_trip;
  real dac_level [CODES];
  real noise_frequency [MAX_NOISE_POINTS];
  real noise_density [MAX_NOISE_POINTS];
  int  noise_points;

  task automatic load_parameters(input string path);
    int    file, count;
    logic [8*32-1:0] key;
    int    index;
    real   value, density;
    bit    have_period, have_vamp, have_trip;
    bit    have_level [CODES];

    have_period = 0;
    have_vamp = 0;
    have_trip = 0;
    foreach (have_level[level_code]) have_level[level_code] = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "channel_model: cannot open %s", path);

    noise_points = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      case (key)
        "period_s":        begin count = $fscanf(file, "%g", period_s);        have_period = 1; end
        "vamp_quiescent_v": begin count = $fscanf(file, "%g", vamp_quiescent); have_vamp = 1; end
        "comparator_trip_v": begin count = $fscanf(file, "%g", comparator_trip); have_trip = 1; end
        "dac_level": begin
          count = $fscanf(file, "%d %g", index, value);
          if (count != 2 || index < 0 || index >= CODES) $fatal(1, "channel_model: bad dac_level line in %s", path);
          dac_level[index] = value;
          have_level[index] = 1;
          count = 1;
        end
        "noise_density": begin
          count = $fscanf(file, "%g %g", value, density);
          if (count != 2 || noise_points == MAX_NOISE_POINTS) $fatal(1, "channel_model: bad noise_density line in %s", path);
          noise_frequency[noise_points] = value;
          noise_density[noise_points] = density;
          noise_points++;
          count = 1;
        end
        default: $fatal(1, "channel_model: unknown key %s in %s", key, path);
      endcase
      if (count != 1) $fatal(1, "channel_model: unreadable value for %s in %s", key, path);
    end
    $fclose(file);

    if (!(have_period && have_vamp && have_trip)) $fatal(1, "channel_model: %s lacks a scalar figure", path);
    for (int level_code = 0; level_code < CODES; level_code++)
      if (!have_level[level_code]) $fatal(1, "channel_model: %s has no level for code %0d", path, level_code);
    if (noise_points < 2) $fatal(1, "channel_model: %s has no noise spectrum", path);
    for (int point = 1; point < noise_points; point++)
      if (noise_frequency[point] <= noise_frequency[point - 1] || noise_density[point] <= 0.0)
        $fatal(1, "channel_model: noise spectrum in %s is not rising in frequency and positive", path);
  endtask

  // THRESHOLD
  // The code at which vdac - vamp_quiescent reaches the comparator's trip point, between table
  // entries by linear interpolation.
  function automatic real threshold_code();
    real target;
    target = vamp_quiescent + comparator_trip;
    for (int lower = 0; lower < CODES - 1; lower++)
      if (dac_level[lower] <= target && dac_level[lower + 1] > target)
        return lower + (target - dac_level[lower]) / (dac_level[lower + 1] - dac_level[lower]);
    return -1.0;
  endfunction

  // NOISE AUTOCORRELATION
  // The noise is sampled once a clock, so its samples m clocks apart correlate as
  // R(m) = integral of G(f) cos(2 pi f m T) df, with G the one-sided density squared. G is
  // interpolated log-log between the table's points.
  real autocorrelation [NOISE_ORDER + 1];

  function automatic real density_squared(input int point, input real frequency);
    real slope;
    slope = $ln(noise_density[point + 1] / noise_density[point])
          / $ln(noise_frequency[point + 1] / noise_frequency[point]);
    return (noise_density[point] * (frequency / noise_frequency[point]) ** slope) ** 2;
  endfunction

  task automatic noise_autocorrelation();
    real step, frequency, weight;
    for (int lag = 0; lag <= NOISE_ORDER; lag++) autocorrelation[lag] = 0.0;
    for (int point = 0; point < noise_points - 1; point++) begin
      step = (noise_frequency[point + 1] - noise_frequency[point]) / SUBSTEPS;
      for (int substep = 0; substep <= SUBSTEPS; substep++) begin
        frequency = noise_frequency[point] + substep * step;
        weight = (substep == 0 || substep == SUBSTEPS) ? 0.5 * step : step;
        weight = weight * density_squared(point, frequency);
        for (int lag = 0; lag <= NOISE_ORDER; lag++)
          autocorrelation[lag] += weight * $cos(2.0 * PI * frequency * lag * period_s);
      end
    end
  endtask

  // NOISE PROCESS
  // An autoregressive process whose first NOISE_ORDER + 1 autocorrelation values equal R(m):
  // Yule-Walker equations solved by the Levinson-Durbin recursion, then
  // x[k] = sum of a[i] x[k - i] + e[k], with e Gaussian of the prediction error's variance.
  real ar_coefficient [1:NOISE_ORDER];
  real innovation_sigma;
  real noise_history [1:NOISE_ORDER];
  real noise_sample;
  int  noise_seed;

  task automatic levinson_durbin();
    real error, reflection, accumulator;
    real previous [1:NOISE_ORDER];
    error = autocorrelation[0];
    for (int order = 1; order <= NOISE_ORDER; order++) begin
      accumulator = autocorrelation[order];
      for (int i = 1; i < order; i++) accumulator -= ar_coefficient[i] * autocorrelation[order - i];
      reflection = accumulator / error;
      if (reflection <= -1.0 || reflection >= 1.0) $fatal(1, "channel_model: noise autocorrelation is not positive definite");
      for (int i = 1; i < order; i++) previous[i] = ar_coefficient[i];
      ar_coefficient[order] = reflection;
      for (int i = 1; i < order; i++) ar_coefficient[i] = previous[i] - reflection * previous[order - i];
      error = error * (1.0 - reflection * reflection);
    end
    if (error <= 0.0) $fatal(1, "channel_model: noise prediction error is not positive");
    innovation_sigma = $sqrt(error);
  endtask

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic advance_noise();
    real next;
    next = innovation_sigma * gaussian();
    for (int i = 1; i <= NOISE_ORDER; i++) next += ar_coefficient[i] * noise_history[i];
    for (int i = NOISE_ORDER; i > 1; i--) noise_history[i] = noise_history[i - 1];
    noise_history[1] = next;
    noise_sample = next;
  endtask

  // SET-UP
  string parameter_path;
  real   model_threshold;

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "channel_model: no +parameters file");
    if (!$value$plusargs("seed=%d", noise_seed)) $fatal(1, "channel_model: no +seed");
    load_parameters(parameter_path);

    model_threshold = threshold_code();
    if (model_threshold < 0.0) $fatal(1, "channel_model: the trip point lies outside the DAC's range");

    noise_autocorrelation();
    levinson_durbin();
    for (int i = 1; i <= NOISE_ORDER; i++) noise_history[i] = 0.0;
    noise_sample = 0.0;

    // The recursion starts from rest, so it runs well past its memory before the first decision.
    repeat (100 * NOISE_ORDER) advance_noise();

    $display("model_threshold_code = %.4f", model_threshold);
    $display("noise_rms_estimate_mv = %.3f", 1000.0 * $sqrt(autocorrelation[0]));
  end

  // DECISION
  // The comparator evaluates while clk is low. With noise_en low the model has no noise, where
  // the transistor chain keeps about a quarter of it.
  real vdac, vamp;

  assign vdac = dac_level[code];

  always @(negedge clk) begin
    advance_noise();
    vamp = vamp_quiescent + (noise_en ? noise_sample : 0.0);
    if (cmp_en) spin <= (vdac - vamp > comparator_trip);
  end

endmodule
