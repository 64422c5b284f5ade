Noise amplifier loop gain

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vjoin noise_out buffer_in dc 0

* LOOP PROBE
* Middlebrook's double injection where the level above joins the output stage to the output
iprobe 0 amp_drive dc 0 ac 0

.csparam vdd_c={vdd}

.control
set num_threads=1
foreach state 0 1
  alter vsettle dc = $state * $&vdd_c
  op
  if v(ibias_amp) < 0.3
    echo "bias cell did not start"
  else
    alter vout_join acmag = 1
    alter iprobe acmag = 0
    ac dec 20 1m 10g
    let tv = -v(amp_drive)/v(vamp)
    set voltage_plot = $curplot

    alter vout_join acmag = 0
    alter iprobe acmag = 1
    ac dec 20 1m 10g
    let il = -i(vout_join)
    let ti = (1 - il)/il
    let tvi = {$voltage_plot}.tv
    let t = (tvi*ti - 1)/(tvi + ti + 2)
    let tmag = mag(t)
    let tph = cph(t)*180/pi

    * margins come from benches/loop_margin.py, run after the deck
    if $state = 0
      wrdata loop_run.txt tmag tph
    else
      wrdata loop_settle.txt tmag tph
    end
  end
end
.endc
.end
