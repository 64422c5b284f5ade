* SUPPLIES AND REFERENCES
* The including testbench sets supply_start and release. At supply_start 0 everything ramps from 0 V
* in 1 us, and at 1 the run starts from an operating point with the supplies up.
vsupply_a vdda_pin 0 pwl(0 {supply_start*vdd} 1u {vdd})
rsupply_a vdda_pin vdda 2
vsupply_d vdd_pin 0 pwl(0 {supply_start*vdd} 1u {vdd})
rsupply_d vdd_pin vdd 2
vref_p vrefp_pin 0 pwl(0 {supply_start*vrefp} 1u {vrefp})
rref_p vrefp_pin vrefp 10
vref_n vrefn_pin 0 pwl(0 {supply_start*vrefn} 1u {vrefn})
rref_n vrefn_pin vrefn 10

* RESET RELEASE
* The logic raises rst_n at the first falling clock edge after release.
vrelease release_pin 0 pwl(0 0 {release} 0 {release+1n} {vdd})

* CLOCK
vclock clock_pin 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclock clock_pin clock_in 50
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* SYNAPSE IN CO-SIMULATION
* The including testbench instantiates the logic between clk_logic, spin_logic, release_logic and the
* *_l nets.
aclock_bridge [clk] [clk_logic] clock_bridge
.model clock_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
arelease_bridge [release_pin] [release_logic] clock_bridge
aspin_bridge [spin_far_out] [spin_logic] spin_bridge
.model spin_bridge adc_bridge in_low={0.2*vdd} in_high={0.8*vdd}

aout_bridge [code6_l code5_l code4_l code3_l code2_l code1_l code0_l dac_rst_l cmp_en_l settle_l noise_en_l]
+ [code6_r code5_r code4_r code3_r code2_r code1_r code0_r dac_rst_r cmp_en_r settle_r noise_en_r]
+ out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* OUTPUT BUFFERS OF THE SYNAPSE
xb6 code6_r 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xb5 code5_r 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xb4 code4_r 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xb3 code3_r 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xb2 code2_r 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb1 code1_r 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb0 code0_r 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbrst dac_rst_r 0 0 vdd vdd dac_rst sky130_fd_sc_hd__buf_2
xben cmp_en_r 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbset settle_r 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
xbnoise noise_en_r 0 0 vdd vdd noise_en sky130_fd_sc_hd__buf_2

* CHANNEL
xchannel vdda vdd 0 vrefp vrefn 0 0 0 0 0 0 0
+ noise_en clk cmp_en settle code6 code5 code4 code3 code2 code1 code0 dac_rst spin channel

* SPIN LOAD
* The spin drives the synapses of eight neighbours over the array's wiring. The logic takes the spin
* from the input buffer of the farthest one.
.include $ROOT/benches/spin_fanout.spice
xspin_fanout spin spin_far spin_far_out vdd 0 spin_fanout

