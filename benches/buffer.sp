Flipped voltage follower gain

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
* The ramp serves the input window's transient alone: it starts at the operating point.
vtest noise_out buffer_in dc 0 ac 1 pwl(0 0 20u -0.8 40u -0.8 1040u 0.8)

* OUTPUT RESISTANCE PROBES
* Both idle until the last runs, where chold grows to 100 pF to hold the input
iout 0 buffer_out dc 0 ac 0
chold buffer_in 0 1e-18

.control
set num_threads=1
op
if v(ibias_amp) < 0.3
  echo "bias cell did not start"
else

  let input_dc = v(buffer_in)
  echo "input_dc_v = $&input_dc"

  * GAIN
  ac dec 40 100k 10meg
  let deviation = abs(db(v(buffer_out)/v(buffer_in)))
  let gain_error_db = vecmax(deviation)
  echo "gain_error_db = $&gain_error_db"

  * INPUT CAPACITANCE
  ac lin 1 1meg 1meg
  let input_capacitance_ff = 1e15*imag(i(vtest)/v(buffer_in))/(2*pi*1meg)
  echo "input_capacitance_ff = $&input_capacitance_ff"

  * OUTPUT RESISTANCE
  * The amplifier input, over 10 kohm at 10 MHz, stays in parallel. Driven from the noise source
  * the gate follows the output through Cgs, so the figure is taken again with the input held.
  alter vtest acmag = 0
  alter iout acmag = 1
  ac lin 1 10meg 10meg
  let source_resistance = mag(v(buffer_out))
  set source_ohm = $&source_resistance
  alter chold c = 100p
  ac lin 1 10meg 10meg
  let output_resistance_ohm = mag(v(buffer_out))
  echo "output_resistance_ohm = $&output_resistance_ohm"
  echo "output_resistance_from_source_ohm = $source_ohm"

  * INPUT WINDOW
  * Each edge is where the incremental gain out/in falls 0.2 dB under its value at the operating point,
  * and each margin is the operating point's distance from that edge in input mV: low where M1c leaves
  * saturation, high where M2 does. The input sweeps the window in a 1 ms ramp, slow enough to be
  * quasi-static, because a DC sweep fell back on gmin stepping at every point (4 minutes a corner).
  alter chold c = 1e-18
  tran 1u 1.04m 0 1u
  let slope = deriv(v(buffer_out))/deriv(v(buffer_in))
  let offset = v(noise_out) - v(buffer_in)
  meas tran mid_slope find slope at=540u
  let limit = mid_slope*10^(-0.2/20)
  meas tran high_time when slope=$&limit rise=1 from=40u to=540u
  meas tran low_time when slope=$&limit fall=1 from=540u
  meas tran high_edge find offset at=$&high_time
  meas tran low_edge find offset at=$&low_time
  let window_low_margin_mv = 1000*low_edge
  let window_high_margin_mv = -1000*high_edge
  echo "window_low_margin_mv = $&window_low_margin_mv"
  echo "window_high_margin_mv = $&window_high_margin_mv"
end
.endc
.end
