rudder-spin channel: 32 neighbour patterns from a supply ramp, noise source off

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/channel_fixture.spice

* SYNAPSE
alogic [clk_logic spin_logic]
+ [code6_l code5_l code4_l code3_l code2_l code1_l code0_l dac_rst_l cmp_en_l settle_l noise_en_l]
+ channel_logic
.model channel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/channel_logic.vvp"]

.control
set num_threads=1

* XSPICE bridges make ngspice cut trtol to 1 unless xtrtol is set. 7 is its default, the same
* truncation error control as every bench without co-simulation, and halves the run time.
set xtrtol=7
save v(spin) v(xchannel.vamp) v(xchannel.vdac) v(vdda_pin) v(vdd_pin) v(vrefp_pin) v(vrefn_pin)
+ i(vsupply_a) i(vsupply_d) i(vref_p) i(vref_n)
tran 2n 23.6u

* POWER OVER THE PATTERNS
let power = -(v(vdda_pin)*i(vsupply_a) + v(vdd_pin)*i(vsupply_d) + v(vrefp_pin)*i(vref_p) + v(vrefn_pin)*i(vref_n))
meas tran power_avg avg power from=14u to=22.4u
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
.endc
.end
