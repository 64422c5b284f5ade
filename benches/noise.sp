Output noise of the noise chain

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vjoin noise_out buffer_in dc 0

.control
set num_threads=1
op
let noise_out_v = v(noise_out)
let bias_running = v(xbias.source)
echo "noise_out_v = $&noise_out_v"

* No figure is printed from a bias left at its zero-current state.
if bias_running > 0.03

* NOISE ENABLED
noise v(vamp) vsupa dec 40 10k 100meg
let vout_rms_mv = 1000*onoise_total
echo "vout_rms_mv = $&vout_rms_mv"

* NOISE DISABLED
alter ven dc = 0
op
let noise_out_disabled_v = v(noise_out)
echo "noise_out_disabled_v = $&noise_out_disabled_v"
noise v(vamp) vsupa dec 40 10k 100meg
let vout_rms_disabled_mv = 1000*onoise_total
echo "vout_rms_disabled_mv = $&vout_rms_disabled_mv"
end
.endc
.end
