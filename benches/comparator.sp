* StrongARM comparator deciding 1 LSB around midscale, and holding with en low

.include $ROOT/benches/spin_fanout.spice

.csparam vdd_c={vdd}
.param tedge=0.2n

* SUPPLY
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 2

* CLOCK AND ENABLE
* The clock falls at 10 ns and every 20 ns after, so cycle k evaluates from 20k+10 to 20k+20 ns.
* en falls with the clock edge at 160 ns and stays low for ten cycles.
vclock clk_src 0 pulse({vdd} 0 10n {tedge} {tedge} {10n-tedge} 20n)
rclock clk_src clk 100
venable en_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
renable en_src en 100

* INPUTS
* One LSB (7.03 mV) about 0.8 V. The sign by cycle is + + - - + - + -, then + for the
* cycles with en low, so an evaluation that should not happen would flip the spin.
vpositive inp_src 0 pwl(0 0.803515 40n 0.803515 40.5n 0.796485 80n 0.796485 80.5n 0.803515
+ 100n 0.803515 100.5n 0.796485 120n 0.796485 120.5n 0.803515 140n 0.803515 140.5n 0.796485
+ 160n 0.796485 160.5n 0.803515)
vnegative inn_src 0 pwl(0 0.796485 40n 0.796485 40.5n 0.803515 80n 0.803515 80.5n 0.796485
+ 100n 0.796485 100.5n 0.803515 120n 0.803515 120.5n 0.796485 140n 0.796485 140.5n 0.803515
+ 160n 0.803515 160.5n 0.796485)
rpositive inp_src inp 1k  ; ladder output resistance, estimate
cpositive inp 0 110f  ; ladder output capacitance, estimate
rnegative inn_src inn 200  ; amplifier output, estimate

* COMPARATOR
xdut vdd 0 clk en inp inn spin comparator
xfanout spin far far_out vdd 0 spin_fanout

* LATCH START
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save spin clk
tran 0.05n 372n
linearize spin
let half = vdd_c/2

* expected spin per cycle, read at the end of each phase
let expected = vector(18)
let expected[0] = 1
let expected[1] = 1
let expected[2] = 0
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let cycle = 8
while cycle lt 18
  let expected[cycle] = 0
  let cycle = cycle + 1
end

let errors = 0
let checked = 0
let resolve = 0
let previous = 0
let cycle = 0
while cycle lt 18
  let index = (20*cycle + 19)*20
  let low_read = spin[index] gt half
  let index = (20*cycle + 29)*20
  let high_read = spin[index] gt half
  let errors = errors + (low_read ne expected[cycle]) + (high_read ne expected[cycle])
  let checked = checked + 2

  * time from the falling clock edge to the spin crossing mid-supply
  if cycle lt 8
    if expected[cycle] ne previous
      let index = (20*cycle + 10)*20
      let stop = (20*cycle + 20)*20
      while index lt stop
        if (spin[index] gt half) = expected[cycle]
          break
        end
        let index = index + 1
      end
      let delay = index/20 - 20*cycle - 10.1
      if delay gt resolve
        let resolve = delay
      end
    end
  end
  let previous = expected[cycle]
  let cycle = cycle + 1
end

echo "errors = $&errors"
echo "checked = $&checked"
echo "resolve_ns = $&resolve"
.endc

.end
