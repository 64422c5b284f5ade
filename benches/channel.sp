rudder-spin channel: 32 neighbour patterns and the sequence through reset, noise_en edges and the first refresh

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/channel_fixture.spice

* POWER-UP
* rst_n is held low for reset_hold after the supplies reach their levels.
.param supply_start=0
.param reset_hold=4u
.param release={1u+reset_hold}
.csparam stop_time={release+23.75u}
.csparam half_v={vdd/2}
.csparam lsb_v=7.03m

* SYNAPSE
alogic [clk_logic spin_logic release_logic]
+ [code6_l code5_l code4_l code3_l code2_l code1_l code0_l dac_rst_l cmp_en_l settle_l noise_en_l]
+ channel_logic
.model channel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/channel_logic.vvp"]

.control
set num_threads=1

* XSPICE bridges make ngspice cut trtol to 1 unless xtrtol is set. 7 is its default, the same
* truncation error control as every bench without co-simulation, and halves the run time.
set xtrtol=7
save v(spin) v(xchannel.vamp) v(xchannel.vdac) v(xchannel.vcm_amp)
+ v(clk) v(dac_rst) v(cmp_en) v(settle) v(vdda_pin) v(vdd_pin) v(vrefp_pin) v(vrefn_pin)
+ i(vsupply_a) i(vsupply_d) i(vref_p) i(vref_n)
tran 2n $&stop_time

* EVENTS
* cmp_en rises after reset, after each noise_en edge and after the refresh. The refresh is the last
* ladder reset of the run, which stops before the second.
meas tran refresh_start when v(dac_rst)=$&half_v rise=last
meas tran enable_back when v(cmp_en)=$&half_v rise=last
meas tran noise_off_back when v(cmp_en)=$&half_v rise=3
meas tran reset_back when v(cmp_en)=$&half_v rise=1

* POWER OVER THE CHANNEL PATTERNS
* From the first channel pattern, after the four that follow the noise_en falling edge, to the refresh
let patterns_start = noise_off_back + 1.1u
let power = -(v(vdda_pin)*i(vsupply_a) + v(vdd_pin)*i(vsupply_d) + v(vrefp_pin)*i(vref_p) + v(vrefn_pin)*i(vref_n))
meas tran power_avg avg power from=$&patterns_start to=$&refresh_start
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"

* VAMP ACROSS THE REFRESH
* From the last evaluation before dac_rst rises to the first one after cmp_en returns
meas tran before_refresh when v(clk)=$&half_v fall=last to=$&refresh_start
meas tran after_refresh when v(clk)=$&half_v fall=1 from=$&enable_back
meas tran vamp_before find v(xchannel.vamp) at=$&before_refresh
meas tran vamp_after find v(xchannel.vamp) at=$&after_refresh
let refresh_move_lsb = abs(vamp_after - vamp_before)/lsb_v
echo "refresh_move_lsb = $&refresh_move_lsb"

* STATE LEFT BY THE RESET HOLD
* The ladder as captured after reset and after the refresh, read at code 64 just before the next
* falling clock edge, and vcm_amp and vamp after reset against the same instants after the noise_en
* falling edge (settle falling, and the first evaluation after the hold)
meas tran capture_reset when v(dac_rst)=$&half_v fall=1
meas tran capture_refresh when v(dac_rst)=$&half_v fall=last
let ladder_reset_time = capture_reset + 8n
let ladder_refresh_time = capture_refresh + 8n
meas tran ladder_reset find v(xchannel.vdac) at=$&ladder_reset_time
meas tran ladder_refresh find v(xchannel.vdac) at=$&ladder_refresh_time
let reset_ladder_lsb = (ladder_reset - ladder_refresh)/lsb_v
echo "reset_ladder_lsb = $&reset_ladder_lsb"
meas tran release_reset when v(settle)=$&half_v fall=1
meas tran release_noise_off when v(settle)=$&half_v fall=3
meas tran vcm_amp_reset find v(xchannel.vcm_amp) at=$&release_reset
meas tran vcm_amp_noise_off find v(xchannel.vcm_amp) at=$&release_noise_off
let reset_vcm_amp_lsb = (vcm_amp_reset - vcm_amp_noise_off)/lsb_v
echo "reset_vcm_amp_lsb = $&reset_vcm_amp_lsb"
meas tran first_reset when v(clk)=$&half_v fall=1 from=$&reset_back
meas tran first_noise_off when v(clk)=$&half_v fall=1 from=$&noise_off_back
meas tran vamp_reset find v(xchannel.vamp) at=$&first_reset
meas tran vamp_noise_off find v(xchannel.vamp) at=$&first_noise_off
let reset_vamp_lsb = (vamp_reset - vamp_noise_off)/lsb_v
echo "reset_vamp_lsb = $&reset_vamp_lsb"
.endc
.end
