Noise amplifier settle release, noise source off

.include $ROOT/benches/noise_chain.spice

* SETTLE DRIVE
* A kit buffer drives settle as the synapse's output buffer does in the channel. The fixture's
* 1 kohm settle source is cut to a route resistance, so the switches see the buffer's own edges.
* The operating point is taken with settle high, so the edge comes 200 ns in. At 0.2 ns steps the
* tail moved by up to 0.045 LSB and the recovery by 7 ns, so the step stays at 0.05 ns.
.param release = 0.2u max_step = 0.05n
vsettle_logic settle_logic 0 pwl(0 {vdd} {release} {vdd} {release + 150p} 0)
xsettle_buffer settle_logic 0 0 vdd vdd settle_ext sky130_fd_sc_hd__buf_2
vjoin noise_out buffer_in dc 0

.csparam release_s = {release + 75p}
.csparam hold_end_s = {release + 75p + 640n}
.csparam lsb_v = 7.03m
.csparam stop_s = {release + 1u}
.csparam step_limit = {max_step}

.control
set num_threads=1
alter rsettle = 20
alter ven dc = 0
save vamp settle
tran 0.05n $&stop_s 0 $&step_limit

* LEVEL AND PEAK
let before = release_s - 10n
meas tran level find v(vamp) at=$&before
let excursion = v(vamp) - level
meas tran high max excursion from=$&release_s to=$&stop_s
meas tran low min excursion from=$&release_s to=$&stop_s
meas tran tail find excursion at=$&stop_s
if abs(high) gt abs(low)
  let peak_mv = 1000*high
else
  let peak_mv = 1000*low
end
echo "peak_mv = $&peak_mv"

* TAIL AT THE END OF THE HOLD
* Signed, when the synapse raises cmp_en again 32 cycles after the settle edge
meas tran hold_tail find excursion at=$&hold_end_s
let tail_lsb = hold_tail/lsb_v
echo "tail_lsb = $&tail_lsb"

* RECOVERY
* Back within 1 LSB for good: the last crossing of the 1 LSB band, with the end of the run inside it
let distance = abs(excursion)
if abs(tail) ge lsb_v
  echo "vamp still outside 1 LSB at the end of the run"
else
  if abs(high) lt lsb_v and abs(low) lt lsb_v
    let recovery_ns = 0
  else
    meas tran outside when distance=$&lsb_v cross=last from=$&release_s to=$&stop_s
    let recovery_ns = 1e9*(outside - release_s)
  end
  echo "recovery_ns = $&recovery_ns"
end
.endc
.end
