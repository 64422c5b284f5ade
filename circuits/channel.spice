.subckt channel vdda vdd vss vrefp vrefn trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ noise_en clk cmp_en settle code6 code5 code4 code3 code2 code1 code0 dac_rst spin

* BIAS
xbias vdda vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias_noise ibias_buf ibias_amp bias

* NOISE PATH
xsource vdda vss noise_en ibias_noise noise_out noise_source
xbuffer vdda vss noise_out buffer_out ibias_buf buffer_x buffer_x fvf_buffer
xamp vdda vss buffer_out vcm_amp settle vamp ibias_amp vamp noise_amp

* CODE PATH
xdac vdd vss vrefp vrefn code6 code5 code4 code3 code2 code1 code0 dac_rst vdac vcm_dac dac
xmidscale vrefp vrefn vss vcm_dac vcm_amp midscale

* DECISION
xcomparator vdd vss clk cmp_en vdac vamp spin comparator

* WIRE LOADS
* Estimates until the top level is drawn. Bias lines cross the channel, about 150 um of metal 2 each.
* The noise source abuts the buffer, so noise_out carries only a few micrometres of metal.
* The buffer's x and gate and the amplifier's drive and out are joined here by short straps.
cw_noise_out noise_out vss 2f
cw_buffer_x buffer_x vss 1f
cw_buffer_out buffer_out vss 20f
cw_ibias_noise ibias_noise vss 15f
cw_ibias_buf ibias_buf vss 15f
cw_ibias_amp ibias_amp vss 15f
cw_vcm_amp vcm_amp vss 10f
cw_vamp vamp vss 8f
cw_vdac vdac vss 3f
.ends
