rudder-spin channel: one group of four neighbour patterns from an operating point with the supplies up

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/channel_fixture.spice

* START
* The run starts from an operating point with the supplies up and the synapse in reset.
.param supply_start=1
.param release=50n
.param group=0
.csparam stop_time={release+4.35u}
.csparam half_v={vdd/2}

* RESET STATE AT THE OPERATING POINT
* d_cosim drives its outputs from the first time point on, so the operating point would see code 0
* with dac_rst and settle low, and the ladder would share charge with vcm_dac once the reset arrives.
* These sources hold code6, dac_rst and settle high through the operating point and let go within
* the first nanosecond, after the synapse's reset has reached the buffers.
vhold hold 0 pwl(0 1 1n 0)
bhold_code6 code6 0 i={v(hold)*(v(code6) - v(vdd))/10}
bhold_dac_rst dac_rst 0 i={v(hold)*(v(dac_rst) - v(vdd))/10}
bhold_settle settle 0 i={v(hold)*(v(settle) - v(vdd))/10}

* GROUP
vgroup2 group2_pin 0 {vdd*floor(group/4)}
vgroup1 group1_pin 0 {vdd*(floor(group/2) - 2*floor(group/4))}
vgroup0 group0_pin 0 {vdd*(group - 2*floor(group/2))}
agroup_bridge [group2_pin group1_pin group0_pin] [group2_logic group1_logic group0_logic] clock_bridge

* SYNAPSE
alogic [clk_logic spin_logic release_logic group2_logic group1_logic group0_logic]
+ [code6_l code5_l code4_l code3_l code2_l code1_l code0_l dac_rst_l cmp_en_l settle_l noise_en_l]
+ channel_group_logic
.model channel_group_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/channel_group_logic.vvp"]

.control
set num_threads=1

* XSPICE bridges make ngspice cut trtol to 1 unless xtrtol is set. 7 is its default, the same
* truncation error control as every bench without co-simulation, and halves the run time.
set xtrtol=7
save v(spin) v(xchannel.vdac) v(xchannel.vcm_dac) v(dac_rst) v(code6)
tran 2n $&stop_time

* MIDSCALE AT THE LADDER CAPTURE
* vcm_dac just before dac_rst falls, against its level at the operating point
meas tran capture when v(dac_rst)=$&half_v fall=1
let before_capture = capture - 2n
meas tran vcm_dac_start find v(xchannel.vcm_dac) at=0
meas tran vcm_dac_capture find v(xchannel.vcm_dac) at=$&before_capture
let capture_shift_mv = (vcm_dac_capture - vcm_dac_start)*1e3
echo "capture_shift_mv = $&capture_shift_mv"
.endc
.end
