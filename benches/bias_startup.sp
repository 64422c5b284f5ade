Bias start-up from a supply ramp at every trim

.param t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

* SUPPLY RAMP
* 2 us for every row. The crossings also start the bias from 1 ms ramps.
.param ramp=2u
.csparam ramp_time={ramp}
vsup vdda_ext 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd})
rsup vdda_ext vdda 2

* TRIM INPUTS
vt6 trim6_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t6})
vt5 trim5_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t5})
vt4 trim4_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t4})
vt3 trim3_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t3})
vt2 trim2_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t2})
vt1 trim1_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t1})
vt0 trim0_drive 0 pwl(0 0 0.1u 0 {0.1u+ramp} {vdd*t0})
rt6 trim6_drive trim6 1k
rt5 trim5_drive trim5 1k
rt4 trim4_drive trim4 1k
rt3 trim3_drive trim3 1k
rt2 trim2_drive trim2 1k
rt1 trim1_drive trim1 1k
rt0 trim0_drive trim0 1k

xbias vdda 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias_noise ibias_buf ibias_amp bias

* CONSUMER DIODES
* sized as the mirror inputs of the noise source, buffer and amplifier
vmnoise ibias_noise noise_diode 0
vmbuf ibias_buf buf_diode 0
vmamp ibias_amp amp_diode 0
xdnoise noise_diode noise_diode 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=30.96 ps=30.96 nf=12
xdbuf buf_diode buf_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdamp amp_diode amp_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cgnoise noise_diode 0 5p ; replica sink gates, estimate
cgbuf buf_diode 0 200f ; mirror gates and wire, estimate
cgamp amp_diode 0 200f ; mirror gates and wire, estimate

.control
set num_threads=1
save i(vmnoise) i(vmbuf) i(vmamp) i(vsup) v(xbias.start)

* NO BIT SET, THEN EACH SINGLE BIT
foreach bit -1 0 1 2 3 4 5 6
  alterparam t6=0
  alterparam t5=0
  alterparam t4=0
  alterparam t3=0
  alterparam t2=0
  alterparam t1=0
  alterparam t0=0
  let trim_code = 0
  if $bit >= 0
    alterparam t$bit=1
    let trim_code = 2^$bit
  end
  reset
  let ramp_end = 0.1u + ramp_time
  let stop = ramp_end + 37.9u
  tran 20n $&stop 0 50n

  * The operating point is taken from the end of the run, because a bare
  * operating point can land on the zero-current state.
  let early = ramp_end + 7.9u
  let settled = ramp_end + 32.9u
  let last = stop - 0.1u
  meas tran amp_early find i(vmamp) at=$&early
  meas tran buf_early find i(vmbuf) at=$&early
  meas tran noise_early find i(vmnoise) at=$&early
  meas tran amp_settled avg i(vmamp) from=$&settled to=$&stop
  meas tran buf_settled avg i(vmbuf) from=$&settled to=$&stop
  meas tran noise_settled avg i(vmnoise) from=$&settled to=$&stop
  meas tran supply_settled avg i(vsup) from=$&settled to=$&stop
  meas tran start_settled find v(xbias.start) at=$&last
  let target = 0.95*amp_settled
  meas tran rise_time when i(vmamp)=$&target cross=last

  * every output is judged, so no worst is picked here
  let ratio_amp = amp_early/amp_settled
  let ratio_buf = buf_early/buf_settled
  let ratio_noise = noise_early/noise_settled

  let ibias_amp_ua = 1e6*amp_settled
  let ibias_buf_ua = 1e6*buf_settled
  let ibias_noise_ua = 1e6*noise_settled
  let supply_ua = -1e6*supply_settled
  let start_gate_mv = 1e3*start_settled
  let start_time_us = 1e6*rise_time
  echo "trim_code = $&trim_code"
  echo "current_ratio = $&ratio_amp"
  echo "current_ratio = $&ratio_buf"
  echo "current_ratio = $&ratio_noise"
  echo "ibias_amp_ua = $&ibias_amp_ua"
  echo "ibias_buf_ua = $&ibias_buf_ua"
  echo "ibias_noise_ua = $&ibias_noise_ua"
  echo "supply_ua = $&supply_ua"
  echo "start_gate_mv = $&start_gate_mv"
  echo "start_time_us = $&start_time_us"
end
.endc

.end
