rudder-spin model: DAC levels after a refresh and the comparator trip through the DAC, amplifier replaced by a source

.include $ROOT/benches/spin_fanout.spice

* The including command sets vamp_level, amp_output_r and amp_output_c from the amplifier's own run.
.csparam vdd_c={vdd}
.csparam inn_level={vamp_level}
.param coarse_step=0.5n fine_step=0.05n
.csparam coarse_limit={coarse_step}
.csparam fine_limit={fine_step}

* SUPPLIES AND REFERENCES
vsupply_d vdd_pin 0 {vdd}
rsupply_d vdd_pin vdd 2
vref_p vrefp_pin 0 {vrefp}
rref_p vrefp_pin vrefp 10
vref_n vrefn_pin 0 {vrefn}
rref_n vrefn_pin vrefn 10

* CLOCK
* Cycle k starts with the rising edge at 20k - 10 ns and evaluates from 20k to 20k + 10 ns.
vclock clock_pin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_pin clock_in 50
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* SYNAPSE OUTPUTS
* Laid out cycle by cycle by the control; these levels are the synapse's reset state.
vbit6 bit6_pin 0 pwl(0 {vdd} 1 {vdd})
vbit5 bit5_pin 0 pwl(0 0 1 0)
vbit4 bit4_pin 0 pwl(0 0 1 0)
vbit3 bit3_pin 0 pwl(0 0 1 0)
vbit2 bit2_pin 0 pwl(0 0 1 0)
vbit1 bit1_pin 0 pwl(0 0 1 0)
vbit0 bit0_pin 0 pwl(0 0 1 0)
vreset reset_pin 0 pwl(0 {vdd} 1 {vdd})
venable enable_pin 0 pwl(0 0 1 0)

rbit6 bit6_pin bit6_in 100
rbit5 bit5_pin bit5_in 100
rbit4 bit4_pin bit4_in 100
rbit3 bit3_pin bit3_in 100
rbit2 bit2_pin bit2_in 100
rbit1 bit1_pin bit1_in 100
rbit0 bit0_pin bit0_in 100
rreset reset_pin reset_in 100
renable enable_pin enable_in 100

xbuffer6 bit6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuffer5 bit5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuffer4 bit4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer3 bit3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer2 bit2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer1 bit1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer0 bit0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_reset reset_in 0 0 vdd vdd dac_rst sky130_fd_sc_hd__buf_2
xbuffer_enable enable_in 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* AMPLIFIER SIDE
* A source at the amplifier's quiescent level stands for vamp, behind the peak of the amplifier's
* output impedance and with its node capacitance, both set by the including command. The control
* lays out the source's staircase.
vinn inn_pin 0 pwl(0 {vamp_level} 1 {vamp_level})
rinn inn_pin vamp {amp_output_r}
cinn vamp 0 {amp_output_c}

* DAC AND COMPARATOR
* The same wire loads as in the channel.
xdac vdd 0 vrefp vrefn code6 code5 code4 code3 code2 code1 code0 dac_rst vdac vcm_dac dac
xmidscale vrefp vrefn 0 vcm_dac vcm_amp midscale
xcomparator vdd 0 clk cmp_en vdac vamp spin comparator
cw_vcm_amp vcm_amp 0 10f
cw_vamp vamp 0 8f
cw_vdac vdac 0 3f
xfanout spin far far_out vdd 0 spin_fanout

.ic v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Two runs from the same operating point, each after a refresh as the synapse makes it. The first
* steps every code from 0 to 127, one cycle each, and gives the level of vdac at the end of
* precharge. The second holds the code whose level lies nearest vamp_level and lifts vamp in
* quarter-LSB stairs over four LSB either side of vdac, so the decisions give the comparator's trip
* point as vdac - vamp with the DAC's own output capacitance taking the comparator's kick. Only the
* second run reads decisions near the trip point, so only it holds the step to fine_limit.
let stairs = 33
let half = vdd_c/2
let lsb_nominal = 0.9/128

let period = 20n
let first_edge = 10.3n
let edge = 0.2n
let preamble = 6
let sample = 0.05n

let pass = 1
let hold_code = -1
let hold_level = 0
let cycles = 0
let code_plan = 0
let reset_plan = 0
let enable_plan = 0
let inn_plan = 0
let rows = 0
let row_code = 0
let row_decision = 0
let row_level = 0
let row_inn = 0

while pass le 2

  * CYCLE PLAN
  * Code 64 from a cycle before dac_rst rises until a cycle after it falls, dac_rst high for two
  * cycles, cmp_en low until the first planned code.
  if pass eq 1
    let cycles = preamble + 128
  else
    let cycles = preamble + stairs
  end
  let code_plan = vector(cycles)*0 + 64
  let reset_plan = vector(cycles)*0
  let enable_plan = vector(cycles)*0
  let inn_plan = vector(cycles)*0 + inn_level
  let reset_plan[0] = 1
  let reset_plan[2] = 1
  let reset_plan[3] = 1

  let cycle = preamble
  if pass eq 1
    let code_plan[5] = 0
    let sweep_code = 0
    while sweep_code lt 128
      let code_plan[cycle] = sweep_code
      let enable_plan[cycle] = 1
      let cycle = cycle + 1
      let sweep_code = sweep_code + 1
    end
  else
    let code_plan[5] = hold_code
    let stair = 0
    while stair lt stairs
      let code_plan[cycle] = hold_code
      let enable_plan[cycle] = 1
      let inn_plan[cycle] = hold_level + (stair - (stairs - 1)/2)*lsb_nominal/4
      let cycle = cycle + 1
      let stair = stair + 1
    end
  end

  * SOURCE WAVEFORMS
  * Every control edge comes 0.3 ns after the rising clock edge, as from the synapse's flip-flops.
  let signal = 0
  foreach source vbit6 vbit5 vbit4 vbit3 vbit2 vbit1 vbit0 vreset venable vinn
    let levels = vector(cycles)*0
    if signal lt 7
      let weight = 2^(6 - signal)
      let levels = vdd_c*(floor(code_plan/weight) - 2*floor(code_plan/(2*weight)))
    end
    if signal eq 7
      let levels = vdd_c*reset_plan
    end
    if signal eq 8
      let levels = vdd_c*enable_plan
    end
    if signal eq 9
      let levels = inn_plan
    end
    let wave = vector(4*cycles - 2)*0
    let wave[1] = levels[0]
    let cycle = 1
    while cycle lt cycles
      let point = 4*cycle - 2
      let wave[point] = first_edge + (cycle - 1)*period
      let wave[point + 1] = levels[cycle - 1]
      let wave[point + 2] = first_edge + (cycle - 1)*period + edge
      let wave[point + 3] = levels[cycle]
      let cycle = cycle + 1
    end
    alter $source pwl = wave
    let signal = signal + 1
  end

  * RUN
  let stop_time = cycles*period
  save spin vdac vamp
  if pass eq 1
    tran $&sample $&stop_time 0 $&coarse_limit
  else
    tran $&sample $&stop_time 0 $&fine_limit
  end
  linearize spin vdac vamp

  * DECISIONS
  * vdac and vamp at the end of precharge, the spin just before the next evaluation
  let rows = cycles - preamble
  let row_code = vector(rows)
  let row_decision = vector(rows)
  let row_level = vector(rows)
  let row_inn = vector(rows)
  let row = 0
  while row lt rows
    let cycle = preamble + row
    let row_code[row] = code_plan[cycle]
    let row_decision[row] = spin[floor((first_edge + 29.5n + (cycle - 1)*period)/sample + 0.5)] gt half
    let row_level[row] = vdac[floor((first_edge + 9.5n + (cycle - 1)*period)/sample + 0.5)]
    let row_inn[row] = vamp[floor((first_edge + 9.5n + (cycle - 1)*period)/sample + 0.5)]
    let row = row + 1
  end

  setplot new
  let code = row_code
  let decision = row_decision
  let vdac_level = row_level
  let vamp_sample = row_inn
  if pass eq 1
    wrdata dac_levels.txt code decision vdac_level vamp_sample
  else
    wrdata comparator_stairs.txt code decision vdac_level vamp_sample
  end

  * CODE FOR THE STAIRCASE
  * The highest code whose level lies below the amplifier's level
  if pass eq 1
    let index = 0
    while index lt rows
      if vdac_level[index] lt inn_level
        let hold_code = code[index]
        let hold_level = vdac_level[index]
      end
      let index = index + 1
    end
    if hold_code lt 0
      echo "dac_comparator.sp: every DAC level lies above the amplifier's level"
      quit 1
    end
    echo "staircase_code = $&hold_code"
  end

  let pass = pass + 1
end
.endc

.end
