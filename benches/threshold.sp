rudder-spin channel: trip code after a ladder refresh, comparator clocking, noise source off

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/spin_fanout.spice

.csparam vdd_c={vdd}
.param max_step=0.05n sweep_first=60 sweep_last=68
.csparam step_limit={max_step}
.csparam coarse_limit={6*max_step}
.csparam first_code={sweep_first}
.csparam last_code={sweep_last}

* SUPPLIES AND REFERENCES
vsupply_a vdda_pin 0 {vdd}
rsupply_a vdda_pin vdda 2
vsupply_d vdd_pin 0 {vdd}
rsupply_d vdd_pin vdd 2
vref_p vrefp_pin 0 {vrefp}
rref_p vrefp_pin vrefp 10
vref_n vrefn_pin 0 {vrefn}
rref_n vrefn_pin vrefn 10

* CLOCK
* Cycle k starts with the rising edge at 20k - 10 ns and evaluates from 20k to 20k + 10 ns.
* Cycle 0 is the operating point.
vclock clock_pin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_pin clock_in 50
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* SYNAPSE OUTPUTS
* The control lays these waveforms out cycle by cycle before each run; the levels here are the
* synapse's reset state, which the operating point takes.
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

* Noise source off and settle done
rnoise_en noise_en 0 1k
rsettle settle 0 1k

* CHANNEL
xchannel vdda vdd 0 vrefp vrefn 0 0 0 0 0 0 0
+ noise_en clk cmp_en settle code6 code5 code4 code3 code2 code1 code0 dac_rst spin channel

xfanout spin far far_out vdd 0 spin_fanout

* FINE STAIRCASE
* About 3 fF onto vdac, under 1 % of the node, so a 1 V stair moves vdac by roughly one LSB.
* The stair shift is measured, not assumed.
vstair stair_pin 0 pwl(0 0 1 0)
rstair stair_pin stair 1k
xinject xchannel.vdac stair sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* STEP CONTROL
* ngspice's maximum step is one value for the whole run, and a breakpoint cuts the step to a tenth,
* so the fine step is forced through truncation error instead. Three phases of a sine on dummy
* capacitors keep every step just under max_step while decide_gate is high, that is through each
* enabled evaluation until the latch outputs have split, and under a third of it through each
* falling dac_rst edge (switch_window). Elsewhere the step may reach coarse_limit. The deck checks
* the steps taken.
vdecide_window decide_window 0 pwl(0 0 1 0)
vswitch_window switch_window 0 pwl(0 0 1 0)
rdecide_window decide_window 0 1k
rswitch_window switch_window 0 1k
bdecide_gate decide_gate 0 v = v(decide_window)
+ * u2((0.9*{vdd} - abs(v(xchannel.xcomparator.outa) - v(xchannel.xcomparator.outb)))/(0.1*{vdd}))
.param force_rate={0.95/max_step}
bdecide_a decide_a 0 v = v(decide_gate)*sin(force_rate*time)
bdecide_b decide_b 0 v = v(decide_gate)*sin(force_rate*time + 1.0471976)
bdecide_c decide_c 0 v = v(decide_gate)*sin(force_rate*time + 2.0943951)
bswitch_a switch_a 0 v = v(switch_window)*sin(3*force_rate*time)
bswitch_b switch_b 0 v = v(switch_window)*sin(3*force_rate*time + 1.0471976)
bswitch_c switch_c 0 v = v(switch_window)*sin(3*force_rate*time + 2.0943951)
cdecide_a decide_a 0 1p
cdecide_b decide_b 0 1p
cdecide_c decide_c 0 1p
cswitch_a switch_a 0 1p
cswitch_b switch_b 0 1p
cswitch_c switch_c 0 1p

* START
* The bias loop settles only from a running start, and the latch needs a defined state.
.nodeset v(xchannel.xbias.pbias)={vdd-1.1} v(xchannel.xbias.nbias)=0.75
.ic v(xchannel.xcomparator.q)=0 v(xchannel.xcomparator.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The trip point is found in two runs from the same operating point. The first steps the integer
* codes first_code to last_code, finds the pair that brackets the trip point, and ends with a 1 V
* stair that scales the staircase. The second holds the lower code of that pair and lifts vdac in
* eighths of an LSB through the injection capacitor while the comparator keeps clocking, then steps
* to the upper code. Both stair shifts and the code step are read from vdac at the end of precharge
* in that same run, and benches/threshold.py takes the midpoint between the highest stair that
* decided 0 and the next one up, which resolves the trip code to 1/16 of an LSB.
let evaluations = 1
let stairs = 12
let stairs_below = 2
let calibration_volts = 1
let half = vdd_c/2

let period = 20n
let first_edge = 10.3n
let edge = 0.2n
let preamble = 6
let sample = 0.05n
let window_lead = 0.25n
let switch_hold = 1.5n

* Vectors made here live in the constant plot, so every run's plot sees them
let pass = 1
let lower_code = -1
let volts_per_lsb = 0
let cycles = 0
let code_plan = 0
let reset_plan = 0
let enable_plan = 0
let stair_plan = 0
let rows = 0
let row_code = 0
let row_stair = 0
let row_decision = 0
let row_level = 0
let longest_step = 0

while pass le 2

  * CYCLE PLAN
  * From the reset state, a refresh as the synapse makes it: code 64 from a cycle before dac_rst
  * rises until a cycle after it falls, dac_rst high for two cycles, and cmp_en low from before the
  * refresh until a cycle after the new code.
  if pass eq 1
    let start_code = first_code
    let cycles = preamble + evaluations*(last_code - first_code + 1) + 1
  else
    let start_code = lower_code
    let cycles = preamble + stairs + evaluations
  end
  let code_plan = vector(cycles)*0 + 64
  let reset_plan = vector(cycles)*0
  let enable_plan = vector(cycles)*0
  let stair_plan = vector(cycles)*0
  let reset_plan[0] = 1
  let reset_plan[2] = 1
  let reset_plan[3] = 1
  let code_plan[5] = start_code

  let cycle = preamble
  if pass eq 1
    let sweep_code = first_code
    while sweep_code le last_code
      let repeat = 0
      while repeat lt evaluations
        let code_plan[cycle] = sweep_code
        let enable_plan[cycle] = 1
        let cycle = cycle + 1
        let repeat = repeat + 1
      end
      let sweep_code = sweep_code + 1
    end
    let code_plan[cycle] = last_code
    let enable_plan[cycle] = 1
    let stair_plan[cycle] = calibration_volts
  else
    let stair = 0
    while stair lt stairs
      let code_plan[cycle] = lower_code
      let enable_plan[cycle] = 1
      let stair_plan[cycle] = (stair - stairs_below)*volts_per_lsb/8
      let cycle = cycle + 1
      let stair = stair + 1
    end
    let repeat = 0
    while repeat lt evaluations
      let code_plan[cycle] = lower_code + 1
      let enable_plan[cycle] = 1
      let cycle = cycle + 1
      let repeat = repeat + 1
    end
  end

  * SOURCE WAVEFORMS
  * Every control edge comes 0.3 ns after the rising clock edge, as from the synapse's flip-flops.
  let signal = 0
  foreach source vbit6 vbit5 vbit4 vbit3 vbit2 vbit1 vbit0 vreset venable vstair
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
      let levels = stair_plan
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

  * FINE-STEP WINDOWS
  * A window opens window_lead before a clock edge and closes with a clock edge or after
  * switch_hold, so that most of its corners fall on the clock's own breakpoints. Each enabled
  * evaluation has one until the clock rises again. Each falling dac_rst edge has one from before
  * the rising clock edge, because the reset switch's charge injection sets the captured ladder.
  * The ladder came out 0.4 mV off at the coarse step at tt, and 0.12 mV off at max_step at fast.
  let switch_wave = vector(8*cycles + 2)*0
  let decide_wave = vector(8*cycles + 2)*0
  let switch_point = 2
  let decide_point = 2
  let cycle = 1
  while cycle lt cycles
    if reset_plan[cycle] lt reset_plan[cycle - 1]
      let opening = (cycle - 0.5)*period
      let switch_wave[switch_point] = opening - window_lead
      let switch_wave[switch_point + 2] = opening
      let switch_wave[switch_point + 3] = 1
      let switch_wave[switch_point + 4] = opening + switch_hold
      let switch_wave[switch_point + 5] = 1
      let switch_wave[switch_point + 6] = opening + switch_hold + edge
      let switch_point = switch_point + 8
    end
    if enable_plan[cycle] eq 1
      let opening = cycle*period
      let decide_wave[decide_point] = opening - window_lead
      let decide_wave[decide_point + 2] = opening
      let decide_wave[decide_point + 3] = 1
      let decide_wave[decide_point + 4] = opening + period/2
      let decide_wave[decide_point + 5] = 1
      let decide_wave[decide_point + 6] = opening + period/2 + edge
      let decide_point = decide_point + 8
    end
    let cycle = cycle + 1
  end
  let switch_wave[switch_point] = cycles*period + period
  let decide_wave[decide_point] = cycles*period + period
  alter vswitch_window pwl = switch_wave[0,switch_point + 1]
  alter vdecide_window pwl = decide_wave[0,decide_point + 1]

  * RUN
  let stop_time = cycles*period
  save spin xchannel.vdac xchannel.vamp xchannel.ibias_amp decide_gate switch_window xchannel.xcomparator.outa xchannel.xcomparator.outb
  tran $&sample $&stop_time 0 $&coarse_limit
  if v(xchannel.ibias_amp)[0] lt 0.3
    echo "threshold.sp: bias cell did not start"
    quit 1
  end

  * STEPS TAKEN
  let count = length(time)
  let step = time[1,count - 1] - time[0,count - 2]
  let gate = v(decide_gate) + v(switch_window)
  let inside = (gate[0,count - 2] + gate[1,count - 1]) gt 0.5
  let longest = vecmax(step*inside)
  if longest gt step_limit*1.000001
    echo "threshold.sp: a step of $&longest s through a window exceeds step_limit"
    quit 1
  end
  if longest gt longest_step
    let longest_step = longest
  end
  linearize spin xchannel.vdac xchannel.vamp xchannel.xcomparator.outa xchannel.xcomparator.outb

  * DECISIONS
  * Each enabled cycle gives its vdac level at the end of precharge and the spin just before the
  * next evaluation. Its latch outputs must have split before the clock rises again, so that
  * the fine step lasted through the decision.
  let rows = floor(length(enable_plan)*mean(enable_plan) + 0.5)
  let row_code = vector(rows)
  let row_stair = vector(rows)
  let row_decision = vector(rows)
  let row_level = vector(rows)
  let row = 0
  let cycle = 0
  while cycle lt cycles
    if enable_plan[cycle] eq 1
      let row_code[row] = code_plan[cycle]
      let row_stair[row] = stair_plan[cycle]
      let row_decision[row] = spin[floor((first_edge + 29.5n + (cycle - 1)*period)/sample + 0.5)] gt half
      let row_level[row] = v(xchannel.vdac)[floor((first_edge + 9.5n + (cycle - 1)*period)/sample + 0.5)]
      let index = floor((cycle*period + 9.5n)/sample + 0.5)
      let split = abs(v(xchannel.xcomparator.outa)[index] - v(xchannel.xcomparator.outb)[index])
      if split lt 0.9*vdd_c
        echo "threshold.sp: the latch of cycle $&cycle had not resolved by the end of its evaluation"
        quit 1
      end
      let row = row + 1
    end
    let cycle = cycle + 1
  end

  * vdac against vamp at code 64, at the end of the precharge after the refresh
  if pass eq 1
    let index = floor((first_edge + 9.5n + 3*period)/sample + 0.5)
    let vdac_minus_vamp_mv = 1000*(v(xchannel.vdac)[index] - v(xchannel.vamp)[index])
    echo "vdac_minus_vamp_mv = $&vdac_minus_vamp_mv"
  end

  setplot new
  let evaluation = vector(rows)
  let code = row_code
  let stair_v = row_stair
  let decision = row_decision
  let vdac = row_level
  if pass eq 1
    wrdata threshold_integer.txt evaluation code stair_v decision vdac
  else
    wrdata threshold_fine.txt evaluation code stair_v decision vdac
  end

  * BRACKET
  * The lower code is the highest that decided 0 at least once.
  if pass eq 1
    let index = 0
    while index lt rows
      if stair_v[index] eq 0
        if decision[index] eq 0
          let lower_code = code[index]
        end
      end
      let index = index + 1
    end
    * stair scale from the step between the bracketing codes, which may differ from the mean step
    let index = 0
    let level_lower = 0
    let level_upper = 0
    while index lt rows - 1
      if code[index] eq lower_code
        let level_lower = vdac[index]
      end
      if code[index] eq lower_code + 1
        let level_upper = vdac[index]
      end
      let index = index + 1
    end
    let step = level_upper - level_lower
    let gain = (vdac[rows - 1] - vdac[rows - 2])/calibration_volts
    if lower_code lt first_code
      echo "threshold.sp: every integer code decided 1, so the sweep starts above the trip point"
      quit 1
    end
    if lower_code ge last_code
      echo "threshold.sp: the top integer code still decided 0, so the sweep ends below the trip point"
      quit 1
    end
    if gain le 0
      echo "threshold.sp: the injection capacitor did not lift vdac"
      quit 1
    end
    if step le 0
      echo "threshold.sp: vdac does not rise between the bracketing codes"
      quit 1
    end
    let volts_per_lsb = step/gain
    if volts_per_lsb gt 5
      echo "threshold.sp: an LSB would need a stair over 5 V"
      quit 1
    end
    echo "bracket_code = $&lower_code"
  end

  let pass = pass + 1
end

let decision_step_ps = 1e12*longest_step
echo "decision_step_ps = $&decision_step_ps"
.endc

.end
