Noise amplifier distortion

.include $ROOT/benches/noise_chain.spice

* STIMULUS
* Low for the operating point of the AC run, high from the start of the transient until 2 us
vsettle settle_ext 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
* Sine in series with the noise source, whose output resistance is the source impedance
.param amplitude=3m
vtest noise_out buffer_in dc 0 ac 1 sin(0 {amplitude} 500k)

.control
set num_threads=1
op
if v(ibias_amp) < 0.3
  echo "bias cell did not start"
else

  * INPUT LEVEL
  * The AC gain misses the large-signal swing by up to about 1.5 % (slow), so the drive aims at
  * 309 mVpp and the swing row checks what came out.
  ac lin 1 500k 500k
  let gain = mag(v(vamp)/v(buffer_in))
  let drive = 0.309/2/gain
  alterparam amplitude = $&drive
  reset

  * TRANSIENT
  * fourier takes harmonics 2 to 9 (nfreqs counts the fundamental and DC) over the last period,
  * 18 us after settle falls, which is over ten Rin Cin. At 10 us the release's tail still read
  * 10 dB into the harmonics at slow.
  save vamp
  set nfreqs = 10
  set fourgridsize = 1000
  tran 2n 20u 0 2n
  fourier 500k v(vamp)
  let magnitude = fourier11[1]
  let swing_mvpp = 2000*magnitude[1]
  let thd_db = 20*log10(thd11/100)
  echo "thd_db = $&thd_db"
  echo "swing_mvpp = $&swing_mvpp"
end
.endc
.end
