rudder-spin model: quiescent output and output noise spectrum of the noise chain

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vjoin noise_out buffer_in dc 0
iprobe 0 vamp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

op
let bias_running = v(xbias.source)
if bias_running < 0.03
  echo "noise_spectrum.sp: bias cell left at its zero-current state"
  quit 1
end
let vamp_quiescent_v = v(vamp)
let vcm_amp_v = v(vcm_amp)
echo "vamp_quiescent_v = $&vamp_quiescent_v"
echo "vcm_amp_v = $&vcm_amp_v"

* The same span and density of points as the noise bench. A .noise estimate, because the devices
* are silent in transient.
noise v(vamp) vsupa dec 40 10k 100meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vout_rms_mv = 1000*onoise_total
echo "vout_rms_mv = $&vout_rms_mv"

* OUTPUT IMPEDANCE
* An evaluation kicks vamp within a fraction of a nanosecond, where the amplifier's output is its
* own node capacitance, and the loop pulls it back at a few hundred MHz. The comparator's trip
* point is therefore taken with vamp behind the peak of the output impedance, with the node
* capacitance at 2 GHz across it. The comparator-load estimate of the noise runs is taken out.
alter ccomparator_amp 1e-18
alter @iprobe[acmag] = 1
ac dec 20 1meg 10g
let output_impedance_peak_ohm = vecmax(mag(v(vamp)))
echo "output_impedance_peak_ohm = $&output_impedance_peak_ohm"
ac lin 1 2g 2g
let output_capacitance_f = -1/(2*pi*frequency*imag(v(vamp)))
echo "output_capacitance_f = $&output_capacitance_f"
.endc

.end
