Noise source output pole

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vjoin noise_out buffer_in dc 0
iprobe 0 noise_out dc 0 ac 1

.control
set num_threads=1
op
if v(ibias_amp) < 0.3
  echo "bias cell did not start"
else
  let noise_out_v = v(noise_out)
  echo "noise_out_v = $&noise_out_v"

  * IMPEDANCE
  * The diode stack's resistance holds flat far below the pole, so 1 kHz stands for the plateau.
  ac dec 40 1k 1g
  let impedance = mag(v(noise_out))
  meas ac plateau find impedance at=1k
  let corner = plateau/sqrt(2)
  meas ac pole when impedance=$&corner fall=1
  let pole_mhz = pole/1e6
  let plateau_mohm = plateau/1e6
  let capacitance_ff = 1e15/(2*pi*plateau*pole)
  echo "pole_mhz = $&pole_mhz"
  echo "plateau_mohm = $&plateau_mohm"
  echo "capacitance_ff = $&capacitance_ff"
end
.endc
.end
