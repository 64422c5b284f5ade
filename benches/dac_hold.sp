* C-2C DAC holding code 64 over two refresh periods, loaded by the clocking comparator

.include $ROOT/benches/spin_fanout.spice

.csparam vdd_c={vdd}
.param tclk=20n tedge=0.2n
.param period={1024*tclk}

* SUPPLY AND REFERENCES
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 2
vrefp_source vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp 5
vrefn_source vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn 5

* CODE 64 AND REFRESH
* dac_rst is high for the first two cycles and again every 1024 cycles, as the synapse drives it.
* It starts high, so the operating point holds the ladder at vcm_dac as the synapse's reset does.
vhigh high_src 0 {vdd}
vlow low_src 0 0
vreset reset_src 0 pulse({vdd} 0 {2*tclk} {tedge} {tedge} {period-2*tclk-tedge} {period})

rbit6 high_src bit6_in 100
rbit5 low_src bit5_in 100
rbit4 low_src bit4_in 100
rbit3 low_src bit3_in 100
rbit2 low_src bit2_in 100
rbit1 low_src bit1_in 100
rbit0 low_src bit0_in 100
rreset reset_src reset_in 100

xbuf6 bit6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf5 bit5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf4 bit4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf3 bit3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf2 bit2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf1 bit1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf0 bit0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbufreset reset_in 0 0 vdd vdd dac_rst sky130_fd_sc_hd__buf_2

* DAC AND MIDSCALE
xdut vdd 0 vrefp vrefn code6 code5 code4 code3 code2 code1 code0 dac_rst vdac vcm_dac dac
xmidscale vrefp vrefn 0 vcm_dac vcm_amp midscale
cwire_vdac vdac 0 3f  ; route to the comparator, estimate

* COMPARATOR LOAD
* The comparator clocks and is enabled throughout, so its gate charge moves vdac every cycle as in operation.
vclock clk_src 0 pulse({vdd} 0 {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
rclock clk_src clk 100
venable enable_src 0 {vdd}
renable enable_src en 100
vamp_source vamp_src 0 0.8
ramp vamp_src vamp 200  ; amplifier output stand-in
xcmp vdd 0 clk en vdac vamp spin comparator
xfanout spin far far_out vdd 0 spin_fanout
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save vdac
tran 1n 41.06u 0 1n

* DRIFT BETWEEN REFRESHES
* vdac is read just before the clock falls, at the end of each precharge, so the comparator's kick
* is in the same phase at every read. The first read is four cycles after dac_rst falls, the last one
* cycle before the next refresh.
let lsb = 0.9/128
let tclk = 20n
let period = 1024*tclk
let worst = 0
let refresh = 0
while refresh lt 2
  let start = refresh*period + 7*tclk
  let stop = (refresh + 1)*period - tclk
  meas tran level_start find v(vdac) at=$&start
  meas tran level_stop find v(vdac) at=$&stop
  let drift = (level_stop - level_start)/lsb
  echo "drift_period$&refresh = $&drift"
  if abs(drift) gt worst
    let worst = abs(drift)
  end
  let level_start = 1e9
  let level_stop = -1e9
  let refresh = refresh + 1
end
echo "drift_lsb = $&worst"
.endc

.end
