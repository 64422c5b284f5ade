* BLOCKS
* A configuration that lists a block as a cell drops its copy here.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/noise_source.spice
.include $ROOT/circuits/fvf_buffer.spice
.include $ROOT/circuits/noise_amp.spice
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/midscale.spice

* SUPPLIES
vsupa vdda_ext 0 dc {vdd} ac 0
rsupa vdda_ext vdda 2
vsupd vdd_ext 0 {vdd}
rsupd vdd_ext vdd 2
vrefp_src vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp 10
vrefn_src vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn 10

* CONTROLS
* Code 64 with the ladder released, as between refreshes, so vcm_amp comes from its own divider tap
ven noise_en_ext 0 {vdd}
ren noise_en_ext noise_en 1k
rsettle settle_ext settle 1k
vrst dac_rst_ext 0 0
rrst dac_rst_ext dac_rst 1k
vcode_high code_high_ext 0 {vdd}
rcode6 code_high_ext code6 1k
vcode_low code_low_ext 0 0
rcode5 code_low_ext code5 1k
rcode4 code_low_ext code4 1k
rcode3 code_low_ext code3 1k
rcode2 code_low_ext code2 1k
rcode1 code_low_ext code1 1k
rcode0 code_low_ext code0 1k

* TRIM
* Trim 0 for every row. Bit 6 is raised only for the crossing at slow and cold.
.param trim6=0
vtrim6 trim6_ext 0 {trim6*vdd}
rtrim6 trim6_ext trim6 1k

* CHAIN
* The including testbench drives settle_ext and joins noise_out to buffer_in.
xbias vdda 0 trim6 0 0 0 0 0 0 ibias_noise ibias_buf ibias_amp bias
xsource vdda 0 noise_en ibias_noise noise_out noise_source
xbuf vdda 0 buffer_in buffer_out ibias_buf buffer_x buffer_gate fvf_buffer
xamp vdda 0 buffer_out vcm_amp settle vamp ibias_amp amp_drive noise_amp

* JOINS OF THE LEVEL ABOVE
* The channel ties the buffer's x to its gate and the amplifier's drive to its output. The loop
* benches inject their probes through these sources.
vgate_join buffer_gate buffer_x dc 0 ac 0
vout_join vamp amp_drive dc 0 ac 0
xdac vdd 0 vrefp vrefn code6 code5 code4 code3 code2 code1 code0 dac_rst vdac vcm_dac dac
xmidscale vrefp vrefn 0 vcm_dac vcm_amp midscale

* LOADS
* Estimates of the channel's routes and of the comparator's inputs
cw_noise_out noise_out 0 2f
cw_buffer_x buffer_x 0 1f
cw_buffer_out buffer_out 0 20f
ccomparator_amp vamp 0 20f ; comparator input and route
ccomparator_dac vdac 0 20f ; comparator input and route

* The bias loop settles only from a running start
.nodeset v(xbias.pbias)={vdd-1.1} v(xbias.nbias)=0.75
