Noise shares of the noise chain's devices

.include $ROOT/benches/noise_chain.spice

* STIMULUS
vsettle settle_ext 0 0
vjoin noise_out buffer_in dc 0

* Devices are read by instance name, so this deck runs on schematics only (signoff sim --schematic).
.control
set num_threads=1
op
let bias_running = v(xbias.source)
if bias_running > 0.03

* SHARES OF OUTPUT POWER
* A summary point per frequency keeps each device's integrated noise, for the shares of output power.
noise v(vamp) vsupa dec 40 10k 100meg 1
let vout_rms_mv = 1000*onoise_total
let total = onoise_total^2
let diodes = onoise_total.m.xsource.xmtop.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xsource.xmbottom.msky130_fd_pr__pfet_01v8^2
let sink = onoise_total.m.xsource.xmsink1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xsource.xmsink2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xsource.xmsink3.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xsource.xmsinkin.msky130_fd_pr__nfet_01v8^2
let bias = onoise_total.m.xbias.xmn1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmp1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xbias.xmp2.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xbias.xmpnoise.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xbias.xmn2a.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmn2b.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmn2c.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmn2d.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmpbuf.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xbias.xmpamp.msky130_fd_pr__pfet_01v8^2
let share_noise_diodes_pct = 100*diodes/total
let share_noise_sink_pct = 100*sink/total
let share_bias_pct = 100*bias/total
* everything else, mostly the buffer and amplifier
let share_other_pct = 100 - share_noise_diodes_pct - share_noise_sink_pct - share_bias_pct
echo "vout_rms_mv = $&vout_rms_mv"
echo "share_noise_diodes_pct = $&share_noise_diodes_pct"
echo "share_noise_sink_pct = $&share_noise_sink_pct"
echo "share_bias_pct = $&share_bias_pct"
echo "share_other_pct = $&share_other_pct"

else
  echo "bias cell did not start"
end
.endc
.end
