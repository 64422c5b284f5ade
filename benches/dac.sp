* C-2C DAC transfer after a reset, loaded by the comparator

* The midscale dividers and the comparator come from their own files. A configuration that lists
* them as cells drops these copies.
.include $ROOT/circuits/midscale.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/spin_fanout.spice

.csparam vdd_c={vdd}
* dac_rst is high for two clock periods, as the synapse holds it.
.param tcode=20n treset=40n tstart=60n tedge=0.2n max_step=0.5n
.csparam step_limit={max_step}

* SUPPLY AND REFERENCES
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 2
vrefp_source vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp 5
vrefn_source vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn 5

* CODE SEQUENCE
* Code 64 is held through the reset (2 ns to 42 ns) and one period after it, then the code counts
* up from 0 at tstart, one step per clock period.
vbit6 bit6 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
vbit5 bit5 0 pulse(0 {vdd} {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vbit4 bit4 0 pulse(0 {vdd} {tstart+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vbit3 bit3 0 pulse(0 {vdd} {tstart+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vbit2 bit2 0 pulse(0 {vdd} {tstart+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vbit1 bit1 0 pulse(0 {vdd} {tstart+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vbit0 bit0 0 pulse(0 {vdd} {tstart+tcode} {tedge} {tedge} {tcode-tedge} {2*tcode})
vreset reset_src 0 pulse(0 {vdd} 2n {tedge} {tedge} {treset} 1)

rbit6 bit6 bit6_in 100
rbit5 bit5 bit5_in 100
rbit4 bit4 bit4_in 100
rbit3 bit3 bit3_in 100
rbit2 bit2 bit2_in 100
rbit1 bit1 bit1_in 100
rbit0 bit0 bit0_in 100
rreset reset_src reset_in 100

xbuf6 bit6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf5 bit5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf4 bit4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf3 bit3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf2 bit2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf1 bit1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf0 bit0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbufreset reset_in 0 0 vdd vdd dac_rst sky130_fd_sc_hd__buf_2

* DAC
xdut vdd 0 vrefp vrefn code6 code5 code4 code3 code2 code1 code0 dac_rst vdac vcm_dac dac
xmidscale vrefp vrefn 0 vcm_dac vcm_amp midscale
cwire_vdac vdac 0 10f  ; route from the array to the comparator, estimate

* COMPARATOR LOAD
* en stays low, so the StrongARM stage clocks and kicks vdac as in operation while the latch holds.
vclock clk_src 0 pulse({vdd} 0 10n {tedge} {tedge} {0.5*tcode-tedge} {tcode})
rclock clk_src clk 100
ren en 0 100
vamp_source vamp_src 0 0.8
ramp vamp_src vamp 200  ; amplifier output stand-in
xcmp vdd 0 clk en vdac vamp spin comparator
xfanout spin far far_out vdd 0 spin_fanout

* DISTURBED LADDER
* The ladder starts 20 mV off midscale in alternating directions, which excites its slowest mode and
* is several times the drift between refreshes.
.ic v(xdut.node0)=0.82 v(xdut.node1)=0.78 v(xdut.node2)=0.82 v(xdut.node3)=0.78 v(xdut.node4)=0.82 v(xdut.node5)=0.78 v(vdac)=0.82

.control
set num_threads=1
save vdac vcm_dac vcm_amp xdut.node0 xdut.node1 xdut.node2 xdut.node3 xdut.node4 xdut.node5
* Steps of at most 0.5 ns give the INL within 0.006 LSB and the step within 0.002 mV of 0.2 ns steps
* at every corner, in two thirds of the time.
tran 0.1n 2620n 0 $&step_limit
linearize vdac vcm_dac vcm_amp xdut.node0 xdut.node1 xdut.node2 xdut.node3 xdut.node4 xdut.node5
set sweep = $curplot

* reset settling
* The comparator clocks through the reset, and its precharge edge at 40 ns kicks vdac 2 ns before
* dac_rst falls. Settling from the disturbed start is read just before that edge, and what the
* ladder holds at release is read just before dac_rst falls.
let errors = vector(7)
let index = 399
let errors[0] = abs(vdac[index] - vcm_dac[index])
let errors[1] = abs(v(xdut.node0)[index] - vcm_dac[index])
let errors[2] = abs(v(xdut.node1)[index] - vcm_dac[index])
let errors[3] = abs(v(xdut.node2)[index] - vcm_dac[index])
let errors[4] = abs(v(xdut.node3)[index] - vcm_dac[index])
let errors[5] = abs(v(xdut.node4)[index] - vcm_dac[index])
let errors[6] = abs(v(xdut.node5)[index] - vcm_dac[index])
let reset_error = 1000*vecmax(errors)
echo "reset_error_mv = $&reset_error"

let index = 420
let errors[0] = abs(vdac[index] - vcm_dac[index])
let errors[1] = abs(v(xdut.node0)[index] - vcm_dac[index])
let errors[2] = abs(v(xdut.node1)[index] - vcm_dac[index])
let errors[3] = abs(v(xdut.node2)[index] - vcm_dac[index])
let errors[4] = abs(v(xdut.node3)[index] - vcm_dac[index])
let errors[5] = abs(v(xdut.node4)[index] - vcm_dac[index])
let errors[6] = abs(v(xdut.node5)[index] - vcm_dac[index])
let release_error = 1000*vecmax(errors)
let vcm_release = 1000*vcm_dac[index]
echo "release_error_mv = $&release_error"
echo "vcm_dac_release_mv = $&vcm_release"

* The inner nodes' parasitic is not read here: on the extracted netlist it is wiring capacitors and
* renumbered devices. `signoff extract signoff/dac.toml dac` writes it to build/extracted/dac.spice.

* settled level per code, 2 ns before the next code (tstart = 60 ns is index 600)
let levels = vector(128)
let code = 0
while code lt 128
  let index = 600 + 200*code + 180
  let levels[code] = vdac[index]
  let code = code + 1
end
let offset = 1000*(levels[64] - vcm_amp[length(vcm_amp) - 1])
echo "midscale_offset_mv = $&offset"

setplot new
let code = vector(128)
let level = {$sweep}.levels
wrdata dac_codes.txt level
.endc

.end
