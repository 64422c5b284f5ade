Noise amplifier closed-loop response

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vtest noise_out buffer_in dc 0 ac 1

.control
set num_threads=1
op
if v(ibias_amp) < 0.3
  echo "bias cell did not start"
else

  * SIGNAL PATH
  ac dec 40 100 1g
  let gain = mag(v(vamp)/v(buffer_in))
  meas ac peak max gain
  let level = peak/sqrt(2)
  meas ac high when gain=$&level fall=last
  meas ac low when gain=$&level rise=1
  let gain_db = 20*log10(peak)
  let bandwidth_mhz = high/1e6
  let low_corner_khz = low/1e3
  echo "gain_db = $&gain_db"
  echo "bandwidth_mhz = $&bandwidth_mhz"
  echo "low_corner_khz = $&low_corner_khz"
  let response_db = 20*log10(gain)
  wrdata amp_response.txt response_db

  * SUPPLY PATH
  * Most of this gain comes through noise_out, which follows vdda one to one
  alter vtest acmag = 0
  alter vsupa acmag = 1
  ac lin 1 1meg 1meg
  let supply = mag(v(vamp)/v(vdda))
  let vdda_to_vamp_db = 20*log10(supply)
  echo "vdda_to_vamp_db = $&vdda_to_vamp_db"
end
.endc
.end
