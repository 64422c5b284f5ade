rudder-spin channel sequence: reset, noise_en edges and the first refresh, each followed by patterns 12 LSB from threshold

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/channel_fixture.spice

* SYNAPSE
alogic [clk_logic spin_logic]
+ [code6_l code5_l code4_l code3_l code2_l code1_l code0_l dac_rst_l cmp_en_l settle_l noise_en_l]
+ channel_sequence_logic
.model channel_sequence_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/channel_sequence_logic.vvp"]
.csparam half_v = {vdd/2}
.csparam lsb_v = 7.03m

.control
set num_threads=1

* XSPICE bridges make ngspice cut trtol to 1 unless xtrtol is set. 7 is its default, the same
* truncation error control as every bench without co-simulation, and halves the run time.
set xtrtol=7
save v(spin) v(xchannel.vamp) v(xchannel.vdac) v(clk) v(dac_rst) v(cmp_en) v(settle)
tran 2n 32.8u

* VAMP ACROSS THE REFRESH
* From the last evaluation before dac_rst rises to the first one after cmp_en returns. Both
* are the last refresh edges of the run, which stops before the second refresh.
meas tran refresh_start when v(dac_rst)=$&half_v rise=last
meas tran enable_back when v(cmp_en)=$&half_v rise=last
meas tran before_refresh when v(clk)=$&half_v fall=last to=$&refresh_start
meas tran after_refresh when v(clk)=$&half_v fall=1 from=$&enable_back
meas tran vamp_before find v(xchannel.vamp) at=$&before_refresh
meas tran vamp_after find v(xchannel.vamp) at=$&after_refresh
meas tran vdac_before find v(xchannel.vdac) at=$&before_refresh
meas tran vdac_after find v(xchannel.vdac) at=$&after_refresh
let refresh_move_lsb = abs(vamp_after - vamp_before)/lsb_v
echo "refresh_move_lsb = $&refresh_move_lsb"
.endc
.end
