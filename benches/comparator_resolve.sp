* StrongARM comparator: decision time against overdrive from the trip point, spin driving eight neighbours

.include $ROOT/benches/spin_fanout.spice

.csparam vdd_c={vdd}
.param max_step=0.025n
.csparam step_limit={max_step}

* SUPPLY
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 2

* CLOCK AND ENABLE
* The clock falls at 5 ns and every 20 ns after, so cycle k evaluates from 20k+5 to 20k+15 ns.
vclock clk_src 0 pulse({vdd} 0 5n 0.2n 0.2n 9.8n 20n)
rclock clk_src clk 100
venable en_src 0 {vdd}
renable en_src en 100

* INPUTS
* Both inputs see the DAC's output impedance, so that neither kickback nor settling favours one side.
* The control writes their levels before each run.
vpositive inp_src 0 pwl(0 0.8 1 0.8)
vnegative inn_src 0 pwl(0 0.8 1 0.8)
rpositive inp_src inp 1k
cpositive inp 0 110f
rnegative inn_src inn 1k
cnegative inn 0 110f

* COMPARATOR
xdut vdd 0 clk en inp inn spin comparator
xfanout spin far far_out vdd 0 spin_fanout
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1

* TRIP POINTS
* The same four-decision runs as the offset bench: a large negative input that leaves spin at 0, the
* rising trial, a large positive input that leaves spin at 1, and the falling trial. The bisection
* goes on to a small fraction of the least overdrive, so that each overdrive below counts from the
* trip point of its own latch state. The step is held to step_limit throughout.
let common = 0.8
let span = 0.01
let preset = 0.08
let iterations = 17
let half = vdd_c/2

let period = 20n
let first_fall = 5n
let edge = 0.2n
let sample = 0.025n
let cycles = 4
let stop_time = cycles*period

let overdrives = vector(4)
let overdrives[0] = 10m
let overdrives[1] = 1m
let overdrives[2] = 100u
let overdrives[3] = 10u

* Vectors made before the first run live in the constant plot, where every run's plot sees them.
let rising_trial = 0
let falling_trial = 0
let levels = vector(cycles)
let decision = vector(cycles)
let crossing = vector(cycles)
let wave = vector(4*cycles - 2)
let sign = 1
let cycle = 0
let point = 0
let index = 0
let stop = 0
let delay = 0
let worst = 0
let overdrive = 0
let pass = 0

let rising_low = -span
let rising_high = span
let falling_low = -span
let falling_high = span

* Passes 0 to iterations - 1 bisect; the last four apply each overdrive from both trip points.
while pass lt iterations + 4
  if pass lt iterations
    let rising_trial = (rising_low + rising_high)/2
    let falling_trial = (falling_low + falling_high)/2
  else
    let overdrive = overdrives[pass - iterations]
    let rising_trial = rising_high + overdrive
    let falling_trial = falling_low - overdrive
  end
  let levels[0] = -preset
  let levels[1] = rising_trial
  let levels[2] = preset
  let levels[3] = falling_trial

  * inputs change 3 ns into each precharge
  let sign = 1
  foreach source vpositive vnegative
    let wave[1] = common + sign*levels[0]/2
    let cycle = 1
    while cycle lt cycles
      let point = 4*cycle - 2
      let wave[point] = first_fall + (cycle - 1)*period + 13n
      let wave[point + 1] = common + sign*levels[cycle - 1]/2
      let wave[point + 2] = first_fall + (cycle - 1)*period + 13.5n
      let wave[point + 3] = common + sign*levels[cycle]/2
      let cycle = cycle + 1
    end
    alter $source pwl = wave
    let sign = -1
  end

  save far
  tran $&sample $&stop_time 0 $&step_limit
  linearize far

  * The spin at the farthest neighbour's input just before each rising clock edge, and its first
  * crossing of mid-supply after the falling edge, interpolated between samples
  let cycle = 0
  while cycle lt cycles
    let decision[cycle] = far[floor((first_fall + cycle*period + 9.7n)/sample + 0.5)] gt half
    let crossing[cycle] = 0
    let index = floor((first_fall + cycle*period)/sample + 0.5)
    let stop = floor((first_fall + cycle*period + 9.7n)/sample + 0.5)
    while index lt stop
      if (far[index] - half)*(far[index + 1] - half) le 0
        let crossing[cycle] = (index + (half - far[index])/(far[index + 1] - far[index]))*sample
        break
      end
      let index = index + 1
    end
    let cycle = cycle + 1
  end

  if decision[0] ne 0
    echo "comparator_resolve.sp: the negative preset left spin at 1"
    quit 1
  end
  if decision[2] ne 1
    echo "comparator_resolve.sp: the positive preset left spin at 0"
    quit 1
  end

  if pass lt iterations
    if decision[1] eq 1
      let rising_high = rising_trial
    else
      let rising_low = rising_trial
    end
    if decision[3] eq 1
      let falling_high = falling_trial
    else
      let falling_low = falling_trial
    end
  else
    if decision[1] ne 1
      echo "comparator_resolve.sp: spin stayed at 0 with $&overdrive V above the rising trip point"
      quit 1
    end
    if decision[3] ne 0
      echo "comparator_resolve.sp: spin stayed at 1 with $&overdrive V below the falling trip point"
      quit 1
    end
    let worst = 0
    foreach trial 1 3
      if crossing[$trial] eq 0
        echo "comparator_resolve.sp: spin never crossed mid-supply in trial $trial at $&overdrive V"
        quit 1
      end
      let delay = 1e9*(crossing[$trial] - first_fall - $trial*period - edge/2)
      if delay gt worst
        let worst = delay
      end
    end
    if pass eq iterations
      echo "resolve_10mv_ns = $&worst"
    end
    if pass eq iterations + 1
      echo "resolve_1mv_ns = $&worst"
    end
    if pass eq iterations + 2
      echo "resolve_100uv_ns = $&worst"
    end
    if pass eq iterations + 3
      echo "resolve_10uv_ns = $&worst"
    end
  end
  let pass = pass + 1
end

* A trip point outside the span leaves the bisection at its edge.
let resolution = 2*span/2^iterations
if rising_low le -span + resolution
  echo "comparator_resolve.sp: the rising trip point lies below -$&span V"
  quit 1
end
if rising_high ge span - resolution
  echo "comparator_resolve.sp: the rising trip point lies above $&span V"
  quit 1
end
if falling_low le -span + resolution
  echo "comparator_resolve.sp: the falling trip point lies below -$&span V"
  quit 1
end
if falling_high ge span - resolution
  echo "comparator_resolve.sp: the falling trip point lies above $&span V"
  quit 1
end
.endc

.end
