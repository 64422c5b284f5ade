Flipped voltage follower loop gain

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vjoin noise_out buffer_in dc 0

* LOOP PROBE
* Middlebrook's double injection where the level above joins M2's gate to node x
iprobe 0 buffer_x dc 0 ac 0

.control
set num_threads=1
op
if v(ibias_amp) < 0.3
  echo "bias cell did not start"
else
  alter vgate_join acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1m 10g
  let tv = -v(buffer_x)/v(buffer_gate)
  set voltage_plot = $curplot

  alter vgate_join acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1m 10g
  let il = -i(vgate_join)
  let ti = (1 - il)/il
  let tvi = {$voltage_plot}.tv
  let t = (tvi*ti - 1)/(tvi + ti + 2)
  let tmag = mag(t)
  let tph = cph(t)*180/pi

  * margins come from benches/loop_margin.py, run after the deck
  wrdata loop_buffer.txt tmag tph
end
.endc
.end
