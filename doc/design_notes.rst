Design notes
============

Each failure met while designing, with its cause and fix. The first part
covers the first cut and the second part the work that closed the corners and
mismatch and drew the DAC. Figures in the first part are from the schematic,
from ``signoff sim`` runs at the corner named, on 2026-12-20. Each section names the benches its figures come
from. A figure of a version that was later changed was taken on that version,
so it cannot be reproduced from the committed tree. Figures from design-time
decks that were not kept (start-up ramps, node capacitance, switch charge) are
marked as such.

Bias
----

Figures are from ``bias_startup`` and ``noise``. The start-up leak and the
range of ramps are from design-time variants of ``bias_startup`` that were
not kept.

- **Start-up left a standing current.** A start-up that senses DC always leaks
  once the loop runs. We couple the start node up with the supply ramp through
  a 50 fF MIM capacitor and clear it with an nfet on nbias, so nothing
  conducts in steady state (about 1.5 pA at fast). Without it the loop stays at
  zero current at every corner. It starts for ramps from 0.2 us to 10 ms, but
  it will not restart a loop that collapses while the supply is already up.
- **Trim segments too short.** At w = 1 the contact heads (about 300 ohm each)
  left segment bodies under 0.3 um. At w = 2 the heads are 160 ohm and the
  segments are 1.6 to 4.3 um long.
- **Mirror ratio 8 % off.** ibias_noise came out at 2.19 uA instead of 2.0 uA
  because a narrower single-finger pfet falls into another model bin. Every
  mirror is now built from equal 3.2 um fingers.
- **Bias noise at the amplifier output.** The core's noise was 36 % of the
  output (``noise`` at tt gave 45.9 mV). A 10 pF pfet gate capacitor from
  pbias to vdda filters it out of every output.
- **Buffer mirror noise.** The buffer multiplies ibias_buf tenfold, and its
  mirror input device then gave 24 % of the output noise (40.1 mV at tt). An
  nfet gate capacitor of about 10 pF on the ibias_buf line inside the bias
  block brought the output to 32.4 mV.

Noise source
------------

Figures are from ``noise`` and ``buffer``. The node capacitances are from a
design-time .noise deck that was not kept.

- **Noise density too high.** The sink was raised from 1:100 (20 nA) to 1:60
  (33 nA at tt, 23 nA at slow, 50 nA at fast), which costs about 26 mV of
  headroom at slow. The sink now gives about two thirds of the output noise
  power, as expected from two diodes in series.
- **Node capacitance too high.** With two 8 um diodes the source's own part
  of noise_out was 6.1 to 6.8 fF, and the node reached 17.7 fF at fast with an
  early buffer. A 4 um bottom diode brings the source's part to 4.8 to 5.7 fF
  and the node to 12.2 to 14.1 fF.
- **Disabled noise drops only about fourfold.** The replica's 1:1 mirror
  copies the bias and mirror-input noise, which does not shrink as the replica
  grows. Making the replica a hundredfold copy of the whole stack improved it,
  but the output is still 7.7 mV rms with the source disabled against 33.3 mV
  enabled at tt (``noise`` on the committed tree). The plan's tenfold drop is not reached. No row
  depends on it, because devices are silent in transient.

Buffer
------

Figures are from ``buffer`` and ``buffer_loop``.

- **Gain loss of a short follower.** A single short pfet follower lost 1.1 to
  1.3 dB (``buffer`` at tt gave 1.28 dB), because DIBL leaves it a gm/gds of
  about 8 at L = 0.15. M1 is now a composite device (a triode device under a
  1.5 times wider one on the same gate), and the gain error is 0.2 to 0.5 dB.
- **Phase margin near the limit.** The margin sat at 47 to 48 degrees at slow,
  and a larger Cx barely helped. The input gate is driven from the
  megaohm-level noise source, so it follows the output through Cgs above a
  few MHz and puts a pole-zero pair near the crossing. A 3 kohm res_high_po in
  series with Cx adds a zero near 60 MHz and gives 65 to 78 degrees. Raising
  Ib to 75 uA also helped, but it cut the window top at fast to 17 mV.
- **Input capacitance at fast.** The buffer's input is 7.0, 6.0 and 9.1 fF at
  tt, slow and fast, against the plan's 8 fF. Lowering it costs window-top
  margin at fast, which is 62 mV against the 50 mV needed. The node stays
  within its 15 fF budget.

Amplifier
---------

Figures are from ``amp``, ``amp_loop`` and ``amp_thd``. The charge left by the
settle switch and the power-up with noise enabled are from design-time
transients that were not kept.

- **Gain below 33 dB.** The first cut gave 32.8 dB at tt, the buffer's loss
  added to the amplifier's own. Besides the buffer fix, the Rin units are 4 %
  shorter than the Rf units. Rf is ten units in series and Rin five units in
  parallel, so the ratio tracks every resistor corner.
- **Settle charge injection.** When settle fell, the 100 um switch across Rin
  left about 0.8 mV on the top plate of Cin, which gave about 42 mV (6 LSB) at
  vamp, decaying with Rin Cin, and kicked the output to the rail. Dummies
  switched in antiphase now take the channel charge back. The residual 1 us
  after release is -0.2, -2.9 and +3.0 mV at tt, slow and fast (``amp_thd``).
- **Settle-mode loop.** Shunting Rin with about 490 ohm moves the zero of Cin
  to about 5 MHz, near the crossing. The margins are 60 to 84 degrees and 16.6
  to 19.6 dB (``amp_loop``), but the crossing moves between 2.4 and 6 MHz.
- **THD drive level.** A drive set from the AC gain gave 298.9 mVpp at slow,
  so ``amp_thd`` corrects the drive once from a first transient.
- **Power-up with noise enabled.** With noise_en high from power-up, noise_out
  falls from vdda at the sink's 20 to 50 nA and takes 4 to 5 us to settle,
  longer than the 128 settle cycles, so vamp stays at the rail for over 20 us.
  The synapse therefore holds noise_en low through reset, and the noise source
  holds its DC on the replica while disabled.

DAC
---

Figures are from ``dac``. The switch resistances are from its operating point.

- **Reset switch with its bulk at vss.** At slow-cold the 0.82 V of gate drive
  stays under the body-raised threshold, so the switch was about 150 kohm and
  136 mV was left after the reset pulse. The switches now sit in a p-well of
  their own tied to vrefn (a deep n-well in the layout), W = 3, about 12 kohm.
- **Reset switch with its bulk at vcm_dac.** At fast, the junctions of nodes
  below midscale leaked about 2 nA and the INL rose to 0.8 LSB. vrefn is the
  lowest level that a ladder node reaches, so the bulk goes there.
- **Parasitic compensation off target.** The larger switch raised the inner
  node capacitance to about 4.6 fF, and bit capacitors sized for 3.2 fF gave
  +0.75 LSB of step error at the MSB. MIM corners also move the compensation
  by about 13 % while the parasitic stays, so the bit capacitors are centred
  between slow and fast. The worst INL over 20 seeds is 0.21, 0.36 and 0.40 LSB
  at tt, slow and fast (``dac``).
- **Feedthrough at reset release.** The reset switches' gate overlap pulls
  every ladder node 16 to 30 mV below midscale when dac_rst falls. vcm_amp
  comes from a string of its own that sits 22 mV low, which leaves -10 to
  +7 mV at code 64. Raising vcm_dac instead would take gate drive that the
  reset needs at slow-cold.
- **Reset settling at slow is marginal.** From a ladder 20 mV off midscale in
  alternating directions, 0.6 mV remains after the 20 ns pulse at slow and up
  to 1.6 mV over 20 seeds. This is well above the drift between refreshes, so
  a wider switch, with more parasitic and feedthrough, was not taken.
- **Step below 7 mV.** The bit capacitors, the comparator, the reset switches
  and 10 fF of wire load the output, so the step is 5.6 to 5.8 mV rather than
  7.03 mV. This is a gain error only, but the sigmoid is wider in codes by the
  same factor.

Comparator
----------

Figures are from ``comparator``, and from variants of it with the inputs
swapped, en held high, and 1/8 LSB steps, which were not kept.

- **Hysteresis above 1 LSB.** The NAND inputs loaded outa and outb by an amount
  that depended on the stored state, so the first 1 LSB decision failed. The
  StrongARM outputs now drive the bottom device of each NAND stack, which
  leaves under 1 mV.
- **A check that counted nothing.** ngspice read ``<`` and ``>`` inside ``let``
  as redirections, so the first comparator check reported no error whatever
  the spin did. The check uses ``gt``, ``lt`` and ``ne``, and it counts 36
  errors with the inputs swapped and 20 with en held high.
- **Resolution margin.** 1 LSB resolves in both signs at every corner, but
  1/8 LSB gives errors at fast from the unequal source impedances of the
  check. Random offset was not simulated, and it is estimated at about 6 mV
  sigma from the kit's mismatch coefficients.

Channel
-------

Figures are from ``channel`` and from a co-simulation deck with an ideal
spin, used while the blocks were designed, which was not kept.

- **Channel run time.** The first channel run took 6.6 minutes at tt, because
  ngspice caps its time step at the print step, which was 0.2 ns. A 2 ns print
  step leaves the step to the truncation-error control and takes 3.6 minutes.
- **Double clock edges in co-simulation.** An adc_bridge with an unknown band
  between its thresholds hands Icarus two rising edges per clock (0 to x, then
  x to 1), so the synapse ran at twice the rate. The clock bridge now has a
  single threshold at vdd/2. The spin bridge keeps its unknown band so that a
  spin at a mid level is judged wrong.
- **Reset at time zero.** A reset input that starts low has no falling edge,
  so the synapse's asynchronous reset never fired in co-simulation. The
  testbench drives rst_n from unknown to low at time zero.

Corners, mismatch and the drawn DAC
===================================

Figures in this part are from ``signoff sim`` runs at the corner named, on
2026-12-20, on the schematic unless they say extracted (the DAC simulated from
its drawn layout, capacitance only). Most were taken while other blocks were
still changing, on the versions then in the tree, so they can differ from the
final CI run in the last digits (the release lobe at tt was 171 mV there and
168 mV in CI). The final figures of every row are those of the CI run in the
README.

Settle release
--------------

Figures are from ``release``, ``amp_thd`` and a design-time variant of
``release`` with ideal switches, which was not kept.

- **Lobe after settle falls.** vamp moved by -203, +178 and -502 mV at tt,
  slow and fast and took 162, 205 and 115 ns to come back within 1 LSB. With
  ideal switches there is no transient at all, so it is all switch charge.
  Most of it is left on the summing node and its 490 ohm neighbour rather
  than on Cin (sum sat 29 mV off after the edges at tt), and charge there is
  cleared through Rf, so it weighs about 28 times more at the output. The
  dummies had been sized for the residual 1 us after release, which comes
  from Cin, and their small inverter turned them on about 1 ns after the main
  switches turned off.
- **Fix.** The dummy inverter is sized to trip high (pfet 16 um, nfet 1 um),
  so the dummies turn on while the main switches turn off, the Rin-side dummy
  is 34 um and the top-plate dummy 0.18 um long. The lobe is now +171, +216
  and +41 mV, back within 1 LSB after 133, 180 and 77 ns (``release``).
- **No sizing cancels it at every corner.** The main switch has about 0.15 V
  of overdrive at slow and 0.7 V at fast, so the share of its charge that
  lands on the summing node moves with corner. A 41 um dummy recovered faster
  (152, 10 and 108 ns) but left lobes of opposite sign at slow and fast. We
  kept 34 um, which pushes vamp up at every corner, so the decision is always
  pushed towards 0 and the channel sequence can test the wrong side at every
  corner.
- **Hold after settle too short at the crossings.** The synapse first kept
  cmp_en low for 12 cycles (240 ns) after settle falls, against 180 ns at
  slow. ``make crossings`` then found 307 ns at fast transistors with 1.62 V
  and 386 ns at slow transistors with low passives, where the lobe reaches
  270 and 300 mV. The hold is now 32 cycles (640 ns), and the fast case at
  1.62 V is a row of its own on ``release``. The other case cannot be a row
  (see the pending list), so the crossings keep it.
- **Residual after release.** The amplifier's residual 1 us after release is
  now -2.2, -4.2 and +0.5 mV at tt, slow and fast (``amp_thd``), under 1 LSB.
- **Tail at the end of the hold.** With the drawn amplifier, vamp at slow
  undershot to -8.1 mV after the +211 mV lobe and was still -6.3 mV
  (0.90 LSB) when cmp_en returns, 640 ns after settle falls. The release
  row's 454 ns was where that tail crossed 1 LSB, so a slightly deeper tail
  would have crossed it only after the hold. The tail decays with Rin Cin
  (1.6 us), so it is charge left on Cin, which reaches vamp 52 times larger.
  It comes from switch charge that the dummies miss, from the settle and
  settle_b routing past the top plate (1.2 and 2.5 fF extracted), and from
  current through Rin while the summing node moves during the lobe.
- **Fix.** We scaled both shunt paths up in resistance and their switches
  and dummies down, so the charge shrinks about fivefold and the 50:1 ratio
  holds. The Rin shunt is 1.84 kohm with a 20 um switch (five fingers)
  instead of 490 ohm with 100 um, and the Rf shunt is one Rf segment
  (96 kohm) with a 1 um switch instead of 24 kohm with 2 um. The dummies are
  0.5 um on sum, 8 um on shunt_i and 12 um on the top plate. The shorter row
  leaves 0.86 and 0.60 fF of settle and settle_b routing on the top plate,
  which nearly cancel. The table below gives ``release`` before and after,
  from ``signoff sim`` runs on 2026-12-21 with the amplifier extracted. The
  tail is signed (``tail_lsb``). At slow transistors with low passives, the
  crossing that the pending list keeps, recovery fell from 501 to 58 ns and
  the tail is -0.13 LSB.
- **One sign of lobe given up.** With one 4 um finger on shunt_i instead of
  two, the lobe kept one sign but grew to +100 and +128 mV at slow and fast
  (a netlist variant that was not kept). The lobe is over within 100 ns, long
  before cmp_en returns, so we kept two fingers and the smaller lobe.
- **Slower recharge of Cin after a large step.** The small-signal time
  constant of the settle state, the Rin shunt and its switch against Cin, is
  now 128, 282 and 109 ns at tt, slow and fast instead of 34, 65 and 29 ns
  (computed from their resistances at each corner), so the 2.56 us of settle
  holds 9 to 23 of them. A large step is limited by the output's current
  through the Rf shunt instead. From a discharged Cin, vamp came back within
  0.5 LSB 5.5, 5.1 and 5.4 us after settle rose, against 2.0, 2.5 and 1.8 us
  before (a design-time transient, amplifier extracted, not kept). Settle is
  high through reset as well. With rst_n held 4 us after the ramp, settle is
  high for about 7.6 us from the start of the ramp, and in the merged
  ``channel`` run vamp at the first evaluation after reset was within 0.11 LSB
  of its level after the noise_en falling edge at every corner. A power-up
  reset much shorter than 4 us would no longer cover it. A noise_en edge moves
  buffer_out by about 15 mV for a few hundred nanoseconds, and vamp was
  within 0.001 LSB at the end of the 128 cycles at slow.
- **Loop and band.** The shunt_i junctions no longer load the summing node
  through 490 ohm, so the run-state phase margin rose from 67.4, 69.0 and
  65.6 to 70.0, 71.2 and 68.6 degrees (``amp_loop``) and the band fell from
  5.57, 3.98 and 8.02 to 5.39, 3.82 and 7.90 MHz (``amp``). In the settle
  state the Cin zero now sits below the crossing, and the worst gain margin
  rose from 13.3 to 18.7 dB. K at slow is 1.55e7 1/s (``model``), and the
  residual 1 us after release is -0.13, -0.68 and +0.61 mV (``amp_thd``).

.. list-table:: Settle release before and after the resized shunts
   :header-rows: 1

   * - Corner
     - Tail at the end of the hold (LSB)
     - Lobe (mV)
     - Back within 1 LSB (ns)
   * - tt
     - -0.69 / -0.10
     - +174 / +17
     - 212 / 55
   * - slow
     - -0.90 / -0.13
     - +211 / +30
     - 454 / 96
   * - fast
     - -0.28 / +0.09
     - +48 / -57
     - 59 / 64
   * - fast, 1.62 V
     - -0.81 / -0.13
     - +287 / +40
     - 387 / 57

Trip point
----------

Figures are from ``threshold``, ``comparator`` and ``dac``, with the drawn DAC.

- **Ladder captured with the comparator idle.** With cmp_en low the
  comparator sat in precharge through every ladder reset, and its gate charge
  changed once it clocked again. The StrongARM stage now clocks at all times
  and en gates only the set-reset latch, which holds the spin as a pair of
  inverters while en is low. en must change while clk is high, which the
  synapse's registered cmp_en does. With 300 fF units, an idle comparator
  would now move the trip point by only 0.1 to 0.5 code, so the larger DAC
  removed most of the shift on its own.
- **vcm_amp re-centred.** After a refresh the ladder sits 11 to 22 mV below
  midscale, and the comparator trips with vdac about 3 mV under vamp. The
  vcm_amp tap moved from 22 mV to 13 mV below midscale, which leaves the trip
  point at 64.06, 63.06 and 64.94 at tt, slow and fast. Over 20 mismatch
  seeds at tt the mean is 63.64 and the sigma 1.07 code.
- **Slow bracket sweep.** A step held at 0.05 ns costs about 3 ms of CPU per
  step on the whole chain, and breakpoints made it slower. The bench starts
  from the synapse's reset state and takes each fine stair once, about a
  minute a run.
- **Stairs of kilovolts.** An off-by-one in the cycle timing read one cycle's
  vdac against the next cycle's decision. The deck now refuses a stair scale
  over 5 V per LSB.
- **Stair scale from the mean step.** The fine stairs were first scaled by
  the mean DAC step over the sweep, which is wrong wherever the local step
  differs. They are scaled by the step between the two bracketing codes.
- **Schematic DAC not monotonic.** The ladder is compensated for the 15 to
  19 fF found on the drawn inner nodes, and the schematic carries no estimate
  of it, so its 63 to 64 step is -5.2 mV and the trip point jumps across 64.
  Only the drawn DAC is simulated in the channel configuration.
- **Half step.** ``make threshold-halfstep`` gave 64.062 at 0.05 ns and
  64.062 at 0.025 ns at tt, with the drawn DAC and no mismatch.

DAC resized and drawn
---------------------

Figures are from ``dac``, on the extracted layout unless named schematic.

- **Step 19 % short.** The units grew from 4.81 um to 12 um (about 300 fF),
  the drivers to 3.36 and 1.68 um and the reset switches to 10 um. The step
  is 6.45, 6.50 and 6.39 mV at tt, slow and fast. At fast it is only 1 %
  above the 6.33 mV floor of the step row, because the comparator and wiring
  do not shrink with the MIM corner.
- **Clocked comparator cost step and release.** Once the comparator clocked
  through the reset, the step fell by about 1.1 % and 0.95 mV was left on
  the ladder at release at slow, which moved us from 11 um to 12 um units and
  to 10 um switches.
- **Compensation target.** The extracted inner-node capacitance (10.9 to
  11.8 fF of wiring and about 7 fF of reset switch) was larger than the
  schematic estimate, and with 11 um units the major-carry step was off by up
  to +0.8 LSB at fast. The bit capacitors are re-centred on the extracted
  netlist, and the worst INL over 20 seeds is 0.33 LSB.
- **Routing plan.** A shared routing channel would have loaded each inner
  node differently (5 to 12 fF by hand). Each bit has a row of its own, and
  nodes are joined by short jumpers between neighbouring units, within
  0.7 fF of each other.
- **Latch-up rule in Magic.** The vrefp n-well cut the driver nfets off from
  the inverters' substrate tap (LU.2). A second vss tap column stands beside
  them.
- **Reset diffusion in the ring.** The first 10 um reset switch of bit 6 ran
  into the n-well ring around the deep n-well. The slice is now anchored at
  its top edge.
- **Extraction of the top plate.** Magic also extracts each unit's metal 4
  over its metal 3 as a capacitor of about 14 fF beside the MIM (4.7 %),
  which we believe counts the same plates twice because the MIM layer lies
  between them. It scales with unit area, so the ratios hold.

DAC hold
--------

Figures are from ``dac_hold``, extracted, at fast.

- **Ladder captured at a sagging midscale.** The first version started the
  ladder at 0 V and reset it for 40 ns. The reset shares charge between about
  6 pF of ladder and the 3 pF decoupling of vcm_dac, which recovers through
  the divider in microseconds, so code 64 read 0.615 V after the first reset
  and 0.723 V after the second. The bench now starts with dac_rst high, as the
  synapse's reset holds it, and the drift between refreshes is 0.10 LSB.
  In operation rst_n is held low for at least 4 us, which covers the same
  recovery (see Channel runs).

Channel runs
------------

Figures are from ``channel`` and ``channel_sequence`` at tt.

- **Run time doubled.** With the comparator clocking in every cycle the
  channel run grew from 3.6 to 6.6 minutes of one thread and the sequence run
  took 8.5 minutes, over its 8-minute budget. The cause is not the comparator
  alone. ngspice cuts trtol from 7 to 1 for any deck with XSPICE devices,
  which the co-simulation bridges are, so the channel decks had seven times
  tighter truncation error control than every other bench. ``set xtrtol=7``
  restores the default, gives the same patterns and the same power to five
  digits, and brought the runs to 3.5 and 4.9 minutes in design-time copies
  of the decks. The committed decks took 5.3 and 7.2 minutes with three other
  runs on the machine, and up to 4.8 and 8.5 minutes in CI with every core
  busy. ``method=gear`` was slower.
- **Patterns on the sampling edge.** With patterns 250 ns apart and starting
  on a clock edge, every other pattern was applied on the edge at which the
  synapse samples the spins. They are now applied 5 ns off the edge.

The items below are from ``signoff sim`` runs of ``channel`` and of the groups
of ``make channel`` on 2026-12-21, with the five drawn blocks extracted, on a
machine shared with other simulations.

- **One power-up for both channel runs.** ``channel`` and
  ``channel_sequence`` each ramped the supplies and held rst_n low for 10 us.
  Together they simulated 56.4 us of channel and took 74 and 87 CPU-minutes
  over the three corners in the last clean CI run. ``channel`` now runs the
  sequence's events and the 32 patterns after one power-up. The first refresh
  comes 1024 cycles after reset whatever the bench does, so the 24 patterns of
  configurations 0 and 2 fill the 7.3 us between the patterns after the
  noise_en falling edge and the refresh. Configuration 1, the sequence's own,
  is then loaded with the low spins, and its eight patterns follow the four
  after the refresh without another load. The first enabled cycle after
  reset belongs to the sequence's +12 pattern, so no CI pattern leaves reset
  straight into code 120 any more. The first group of ``make channel`` keeps
  that case. With a 4 us hold the run is 28.75 us and took 1420, 1237 and
  1306 CPU-seconds at tt, slow and fast, 66 CPU-minutes in all. On a nearly
  idle machine it took 1229 CPU-seconds at tt, against 996 and 1315 for the
  two runs that it replaces (53 %). A microsecond costs the same in all
  three, so the first refresh, 20.5 us after release, keeps the run above
  about 47 % of the two with any arrangement of the patterns.
- **Reset hold.** vcm_dac carries the ladder while reset holds dac_rst high
  and is the last node to settle after the supplies ramp, with a time
  constant of about 0.65 us at slow and 0.4 us at fast. The table gives its
  distance from its final level against the time after the ramp ends, from a
  copy of ``channel`` with more measurements and a 5 us hold. The bias is
  within about 1 mV of its level 1 us after the ramp, and vcm_amp is settled
  long before settle falls 2.7 us after release. The ladder is captured
  0.09 us after release, so with a 4 us hold it is within 0.5 mV (0.07 LSB)
  at slow, against 2.1 mV (0.3 LSB) with 3 us. ``channel`` at slow agrees:
  the ladder after reset read 0.97 LSB below the refresh's with a 3 us hold
  and 0.75 LSB with 4 us. We chose 4 us. Every row held at 3 us (tt, slow)
  and 5 us (slow, fast) as at 4 us.

  .. list-table::
     :header-rows: 1

     * - after the ramp (us)
       - 1
       - 2
       - 2.5
       - 3
       - 3.5
       - 4
       - 5
     * - slow (mV)
       - 57.4
       - 11.6
       - 5.3
       - 2.4
       - 1.1
       - 0.5
       - 0.1
     * - fast (mV)
       - 19.0
       - 1.7
       - 0.5
       - 0.15
       - 0.05
       - 0.01
       - 0.0

- **Ladder after reset.** With the hold long enough, the ladder captured as
  reset ends still reads 0.75, 0.99 and 1.81 LSB (slow, tt, fast) below the
  one captured at the first refresh, both read at code 64 8 ns after dac_rst
  falls. A refresh raises dac_rst for two cycles, against microseconds
  through reset, which is the likely difference. We have not isolated it.
  Until the first refresh the trip point sits up to about two codes higher.
- **Time step.** A 5 ns step limit instead of 2 ns saved nothing (1253
  against 1247 CPU-seconds at tt with a 3 us hold), because the clock's
  breakpoints set the step: 3197 time points for the first 77 cycles of a
  group of ``make channel``. A clock from a smooth function with no
  breakpoints needed 970 points and about a third less time, but stepped
  across the clock edges (1.7 ns from 10 % to 90 % against 0.1 ns), so the
  bench keeps the pulse.
- **Main run in groups.** ``make channel`` runs the 32 patterns as eight
  groups of four side by side, each from an operating point with the supplies
  up and the synapse in reset, 4.4 us of channel each. d_cosim drives its
  outputs only from the first time point on, so the operating point first saw
  code 0 with dac_rst and settle low, and the ladder then shared charge with
  vcm_dac. Current sources now hold code6, dac_rst and settle high through
  the operating point and let go within 1 ns. vcm_dac just before the ladder
  is captured is 0.62 mV above its operating point, where the comparator's
  clocking is still absent. Every group printed its four spins correctly. A
  group took 190 to 290 s with one or two at a time. On a fresh clone with
  an empty HOME and the 8-core machine otherwise idle, ``make channel`` took
  3.9 minutes after 24 s of set-up with all eight groups side by side, and
  printed 32 of 32 spins correct, against about 25 minutes for the single
  run before.

Model and synapse
=================

Figures in this part are from ``signoff sim`` runs of ``model`` at the corner
named, on 2026-12-21, and from design-time checks of the synapse with Yosys
and OpenSTA that were not kept. The final figures of every row are those of
the CI run in the README.

Model threshold
---------------

- **Comparator trip point taken against a stiff source.** The first block
  run drove the comparator's vamp input from a source through 200 ohm, about
  the amplifier's closed-loop output resistance at low frequency. It gave a
  trip point of +2.2 to +2.8 mV (vdac - vamp), while the chain sweep trips
  near -3 mV, and the model's threshold came out 0.70, 0.98 and 0.96 LSB above
  the chain's at tt, slow and fast. An evaluation kicks both inputs within a
  fraction of a nanosecond, where the amplifier's output is its own node
  capacitance (about 120 fF) behind an impedance that peaks at 5 to 7 kohm
  near 250 MHz. The block run now takes vamp behind that peak with that
  capacitance, both from an AC run of the amplifier at the corner, and the
  error fell to 0.38, 0.28 and 0.40 LSB.

Noise process
-------------

- **Spectral synthesis too slow in Icarus.** The first noise process drew a
  whole record at once from the .noise spectrum by an FFT of 2^19 points. The
  FFT alone took 97 s in Icarus, which leaves no room in a 5-minute run next
  to the block simulations. The samples at the evaluation instants are now an
  autoregressive process of order 16 whose autocorrelation up to 16 clocks is
  the one that the spectrum gives (Yule-Walker equations, Levinson-Durbin
  recursion). The whole model run, a sigmoid of 49 codes and a record of
  200,000 spins, takes 30 to 40 s.

Synapse timing
--------------

- **Spins too late for one multiply-accumulate.** The spins arrive about
  11.5 ns after the rising edge at slow, from the neighbours' comparators.
  With the multiply-accumulate in one path (count of agreements, product with
  the coupling, bias, saturation), an unplaced netlist missed setup by 2.8 ns
  at ss_100C_1v60 with a 5 % derate. The nine codes that the count of agreeing
  neighbours can select are now formed from the configuration alone, so only
  the count and a 9-way select follow the spins, and the same check gave
  +1.1 ns. A random comparison of 400,000 cycles against the previous RTL found
  no difference in any output.
- **Slow corner taken hot.** The flow first timed its slow corner with the
  ss_100C_1v60 view. At 1.6 V these cells are slower cold than hot, by about
  1.3 ns on the spins' path, and the kit has no view at 0 C, so the slow
  corner is now ss_n40C_1v60.
- **Full adders on the spins' path.** With the flow's stock adder mapping the
  count of agreeing neighbours became four of the kit's full adders in series,
  1.2 to 1.4 ns each at the slow corner, and setup missed by 0.26 ns after the
  flow's repair. Without the adder mapping the count maps to faster gates, and
  the routed setup slack is +1.07 ns at ss_n40C_1v60 (661 cells instead of
  497).

Drawn noise path and comparator
===============================

Figures in this part are from ``signoff sim`` and ``signoff run`` runs of the
block configurations and of the channel configuration with the drawn blocks
listed, on 2026-12-21, at the corner named. Extracted means capacitance
extraction of the drawn block, with the other blocks as stated. The final
figures of every row are those of the CI run in the README.

Layout primitives
-----------------

- **NPC spacing on multi-finger gates.** The gate contacts of short fingers
  sit 0.44 um apart, so their NPC squares came 0.07 to 0.1 um apart and
  failed the spacing rule. The shared transistor primitive now draws one NPC
  box along the gate strap of any multi-finger device.

- **First DRC and LVS runs of each block.** Each block's first
  ``--only drc,lvs`` run of its configuration found spacing faults of the
  kind a first draw has, each mended in the script: li tails that stopped
  short of their contact column, implant and NPC gaps between fingers, poly
  straps of neighbouring devices too close (the amplifier's mirror and m5 now
  sit on separate diffusions), a guard ring's n-well offset, and notches and
  merged vias on metal 1 to 3 in the comparator. LVS found the amplifier's
  summing rail undrawn, one column of its shunt switch off its track and the
  mirror row's vdda track short of the supply, an undrawn drain column of an
  odd-fingered source row, and the follower's mirror diode column off its
  strap.

Noise source
------------

Figures are from ``source_pole`` and ``noise``.

- **Latch-up tap distance.** The first replica arrays were wider than 15 um
  from any tap, and Magic's LU.2 and LU.3 rules failed in 104 and 72 places.
  A substrate tap column now runs through the replica sink, and n-taps sit at
  both ends and the middle of each diode row.
- **noise_out's pole below its floor.** With the source drawn and the
  follower's input extracted, noise_out carried 17.7 fF at slow against the
  15 fF that the plan allows and 13.8 fF on the schematic. The routing inside
  the source is 1.8 fF, within its 2 fF budget, and the rest is the
  follower's input net (1.7 fF more than its devices) and the junctions. The
  pole fell to 2.26 MHz at slow against the row's 2.9 MHz (2.71 MHz on the
  schematic). The sink now runs at 1:36 of ibias_noise instead of 1:60 (three
  fingers in series instead of five), which lowers the stack's resistance at
  slow from 3.96 to 2.50 Mohm and puts the pole at 3.46 MHz at slow. noise_out
  stays at 0.157 V at slow, above the sink's 0.1 V, and the output noise falls
  by about 10 %.
- **Extracted source too slow to simulate.** The replica at 100 times the
  stack's width is 700 fingers in the layout, because its fingers must keep
  the width of the stack's own fingers: wider ones fall into other model bins
  and moved noise_out by 10 to 25 mV when noise_en changed. With it extracted
  a release run at tt took 290 s against 46 s. The replica is now 24 copies,
  120 fingers, and the whole channel run at tt takes 477 s with every drawn
  block extracted (373 s with the source as a schematic). The residual noise
  with noise_en low rises from 7.3 to 8.6 mV rms (schematic, 100 copies) to
  10.4 to 12.1 mV rms (extracted, 24 copies) over the corners, which the
  deterministic mode of the next stage is to take out.

Follower
--------

Figures are from ``buffer`` and ``buffer_loop``.

- **Input net over the gates.** The first metal buses ran over the gates and
  put 6.9 fF on the input. Every bus now runs above the diffusion and node x
  leaves through the gap between the wells, which brings it to 4.6 fF, of which
  2.2 fF faces the out well and is bootstrapped.
- **Window margins by device name.** The margins were read from the vds and
  vdsat of M1c and M2, which extraction renumbers. They now come from an input
  ramp, as the distance from the operating point to where the incremental
  gain falls 0.2 dB. A DC sweep fell back on gmin stepping at every point
  under signoff's settings and took 4 minutes a corner, so the ramp is a
  1 ms transient.
- **Bulk fault lost to extraction.** The follower-bulk slip patched only the
  netlist, which then failed LVS and left the simulated layout clean. It is now
  drawn too: the pair's well tap is strapped to vdda instead of out, with the
  netlist's bulk on vdda, and the extracted buffer's gain error at fast reads
  1.97 dB.

Amplifier
---------

Figures are from ``amp``, ``amp_loop``, ``amp_thd``, ``release`` and ``model``.

- **Bandwidth short after extraction.** The first extracted run gave 3.65,
  2.59 and 5.36 MHz at tt, slow and fast. With every wiring capacitor removed
  from the extracted netlist it was still 2.70 MHz at slow, so the cause was
  not the wiring. The schematic's single wide devices (the tail at w = 16, its
  mirror input at w = 4) fall into other model bins than the drawn fingers,
  and the old figures relied on a tail current above four times the
  reference. The netlist is now written per finger, as drawn, and the tail
  has ten fingers (25 uA).
- **Stretch decorrelation lost.** With every block extracted, K at slow was
  1.42e7 1/s against 1.53e7 on the schematic, below the stretch figure. The
  first Miller capacitor went from 215 to 190 fF (10.2 to 9.6 um), which
  raised the band at slow from 3.37 to 3.98 MHz and K to 1.55e7, with the
  phase margin at slow still 62 degrees.
- **Miller fault with room to grow.** Both Miller capacitors now hang left of
  the edge where their plates leave, so the ten-fold slip of the first one
  grows into free space and stays DRC clean and LVS matched in the patched
  copy.
- **Dummy geometry.** A 2 um charge-cancelling dummy beside the 4 um shunt
  switch fingers gave offset contacts and poly on the switch's diffusion. The
  dummy is nine 4 um fingers, 36 um, still under half the switch.
- **Release slower at slow.** With the drawn amplifier the release recovery at
  slow grew from 180 to 454 ns, inside the 640 ns hold.

Comparator
----------

Figures are from ``comparator_offset``, ``comparator_resolve`` and
``comparator``, on the extracted comparator.

- **Offset from one-sided wiring.** The first extracted offset was +2.08,
  +1.80 and +2.69 mV at tt, slow and fast against 0.03 mV on the schematic.
  Averaging each mirror pair of couplings in a copy of the extracted netlist
  found three causes: the clock inverter off the axis, which coupled clk and
  eval more to one side, eval's metal 3 beside outa's crossing track, and
  outb's crossing stub over the dinp column. The clock inverter is now two
  mirrored fingers on the axis (so its nfet doubled to 0.84 um), eval runs
  midway between the tracks, and both gate contacts carry the same metal. The
  offset is 0.24, 0.18 and 0.31 mV.
- **Resolve time doubled by wiring.** The 10 uV decision at slow took 4.15 ns
  extracted against 2.21 ns on the schematic, because the wiring on outa,
  outb, q and qb doubled the regeneration time constant (about 0.21 against
  0.11 ns). The set and reset inputs now sit right above the stage, reached
  by about 1 um of metal 1 instead of a metal 3 riser and 4.5 um of latch
  poly, each cross-coupling gate crosses the axis in poly to the other
  side's drain, and en_b runs between the q and qb tracks. outa's wiring fell
  from 3.46 to 2.41 fF and q's from 4.01 to 2.96 fF. With the input pair at
  2.86/0.35 (the same gate area), the cross-coupled nfets at 1.4 um and the
  tail at 4 um, the 10 uV decision takes 2.67 ns at slow. Removing every
  wiring capacitor from that netlist gives 1.94 ns, so wiring still costs
  about 0.7 ns.
- **Sizes that did not work.** A wider input pair (4/0.25) reached 2.38 ns
  but gave two wrong reads at fast in ``comparator``, where the kick dips inp
  by 11 mV behind its 1 kohm source. A shorter one (3/0.3) reached 2.58 ns but
  raised the mismatch sigma to 9.9 mV. A 6 um tail decided wrongly at 10 uV
  at tt, because outa and outb dip so far together that the set and reset
  pfets half-flip the latch.
- **Resolve limit taken from a stale budget.** The resolve row first held the
  10 uV decision to 2.5 ns, the budget left by the flow's 1.07 ns of setup
  slack with 1.5 ns assumed. That slack came from a flow run with the old
  input delay, so the flow was run again with the spins' input delay at
  10 ns plus 2.8 ns, where its setup slack at ss_n40C_1v60 is +0.29 ns after
  routing. The row now holds the comparator to the 2.8 ns that the flow is
  timed with, and both figures change together.
- **Mismatch search range.** One seed's trip point lay beyond the ±20 mV
  preset of the offset search, so that run failed. The search now starts at
  80 mV and spans ±60 mV.

Synapse timing with the drawn comparator
----------------------------------------

Figures are from ``flow/synapse.sh`` runs outside signoff, with the spins'
input delay at the value named.

- **Spins later than timed.** With the spins' input delay at 10 + 4.15 ns,
  the first drawn comparator's 10 uV decision, the routed setup slack was
  -0.85 ns. The count of agreements is now taken as two halves of four, each
  decoded one-hot, and their pairs select the code. That gave -0.72 ns at the
  same delay, and +0.29 ns against +0.22 ns for the old RTL at 10 + 2.8 ns,
  with 618 cells instead of 669. The synapse testbench finds no difference
  against the model. A tighter ABC delay target (3 and 5 ns instead of the
  20 ns period) gave the same routed slack.

CI time
-------

Figures are from two clean runs of ``.ci/run`` and from ``signoff sim`` runs of
single benches at every corner.

- **Over the CPU budget.** The first clean run with every drawn block listed
  took 30.6 minutes on 8 cores and 214.2 CPU-minutes in all, over the 200
  that keep a 2-core machine inside CI's limit. The 86 runs of the ``dac``
  bench held its step to 0.1 ns. At 0.2 ns the INL moves by at most
  0.008 LSB and the step by at most 0.001 mV at any corner, and each run takes
  about 60 % of the time, so the bench now steps at most 0.2 ns. The next
  clean run took 26.9 minutes and 185.3 CPU-minutes.
- **Steps that were kept.** ``release`` at 0.2 ns instead of 0.05 ns moved the
  recovery from 212 to 261 ns at tt and from 59 to 13 ns at fast, and
  ``dac_hold`` at 2 ns instead of 1 ns moved the drift at fast from 0.54 to
  0.41 LSB, so both keep their steps.

Threshold bench time
--------------------

Figures are from ``signoff sim`` runs of ``threshold`` on the extracted
blocks, on a machine shared with other simulations, so CPU times vary by
about 15 %. The old deck's 20 seeds are from a clean CI run of the commit
before the change. The old deck at slow and fast, both decks at 0.025 ns on
seeds 8 and 17, the old deck at 0.025 ns at fast and the side-by-side pair at
tt were run by ngspice on the decks as signoff writes them, with its
settings.

- **Fine step through the whole run.** The deck held the step to 0.05 ns
  through all 53 cycles of its two passes, and a run took 308, 286 and 298
  CPU-seconds at tt, slow and fast.
- **Step forced by truncation error.** ngspice's maximum step holds for the
  whole run, and each breakpoint cuts the step to a tenth of the gap to the
  next one, so a dense PWL costs more than it saves. Three dummy capacitors
  driven by a sine in three phases now keep every step under 0.046 ns while
  their gate is high, and the step may reach 0.3 ns elsewhere. With two
  phases a quarter of the steps were rejected (in a design-time deck of the
  capacitors alone). The gate is high through each enabled evaluation until
  the latch outputs have split by 90 % of vdd, and through each falling
  dac_rst edge at a third of the step. The deck fails
  when a step through a window is longer than max_step or a latch has not
  split by the end of its evaluation. Every step limit scales with max_step,
  so ``make threshold-halfstep`` halves them all.
- **Ladder capture and amplifier ringing.** At the coarse step through the
  refresh, the reset switch's charge injection left the captured ladder
  0.4 mV off at tt, hence the windows on dac_rst. The amplifier rings after
  each comparator kick, and vamp at the end of precharge came out 0.36 mV
  off at a 1 ns coarse step and about 70 uV off at 0.5 ns at tt. At 0.3 ns,
  vdac minus vamp after the refresh is within 25 uV at tt and 45 uV at fast
  of the old deck at 0.025 ns, against 52 and 222 uV for the old deck at
  0.05 ns.
- **Fewer cycles.** The two evaluations of each integer code never differed
  in the old deck's runs at the three corners and 20 seeds, so each code is
  now evaluated once. The sweep runs from 60 to 68, which holds every
  corner's and seed's trip point with a code to spare, and a trip point
  outside it fails the run. A run now has 35 cycles.
- **Old figures not converged at fast and on four seeds.** At fast the old
  deck gave 64.687 at 0.05 ns and 64.811 at 0.025 ns, because its captured
  ladder came out 0.22 mV high at 0.05 ns and a stair decided the other way.
  The new deck gives 64.809 with max_step at 0.05 ns and 64.808 at
  0.025 ns. At tt and slow both decks give 64.062 and 62.936, also at half
  the step. Over the 20 mismatch seeds at tt, seeds 8, 14, 17 and 18 moved
  up by one stair (0.12 code) and the other 16 by at most 0.003 code. On
  seeds 8 and 17 the old deck's vdac through the staircase sat 37 to 102 uV
  above the new deck's, which moves by at most 11 uV at half the step. The
  old deck at 0.025 ns gives 64.437 and 64.312 for these seeds, against
  64.312 and 64.187 at 0.05 ns, and the new deck gives 64.436 and 64.311
  with max_step at 0.05 ns and 64.435 and 64.311 at 0.025 ns. The sigma
  went from 1.111 to 1.120 code and the mean from 64.080 to 64.105, over
  trip points from 61.81 to 66.56.
- **Time.** A run now takes 105, 102 and 103 CPU-seconds at tt, slow and
  fast, and the 20 seeds and the nominal run at tt, two at a time, took
  1703 CPU-seconds, 81 a run. Side by side at tt the old and new decks took
  339 and 94 CPU-seconds, for 64.0 and 16.7 thousand Newton iterations over
  22.1 and 4.9 thousand time points.

CI time on the 2.0 GHz machine
------------------------------

Figures are from ``signoff sim`` runs of single benches on the extracted
blocks, on a machine shared with other simulations, and from clean runs of
``.ci/run`` on an 8-core Intel Xeon at 2.0 GHz with an empty HOME.

- **CI over its limits.** The design review's clean run took 67.3 minutes
  and 436.3 CPU-minutes on an 8-core 2.0 GHz Xeon of this kind, against 144
  to 195 CPU-minutes on a faster one, so a 2-core machine would need over
  three hours. Rerun here on the same tree while other
  simulations shared the machine, it ended SIGNOFF FAIL after 101.8 minutes,
  because the ``channel`` and ``channel_sequence`` runs at tt passed
  signoff's 30-minute limit. Its sum was 371.3 CPU-minutes with those two
  runs cut short. The merged ``channel`` bench now allows 60 minutes a run.
- **DAC bench at 0.5 ns.** At 0.5 ns instead of 0.2 ns the INL moved by
  0.002, 0.006 and 0.002 LSB and the step by 0.001, 0.001 and 0.002 mV at tt,
  slow and fast, and a run took 22.9 instead of 35.4 CPU-seconds at fast. At
  1 ns it took 19.6 CPU-seconds and the INL moved by 0.006 LSB at fast, so
  0.5 ns was kept.
- **THD in one transient.** The bench ran a 6 us release transient, which no
  row read, and two 20 us transients, the first to correct the drive. The
  drive now aims at 309 mVpp from the AC gain, which missed the large-signal
  swing by about 1.5 % at slow, and one 20 us transient gave 307 to 308 mVpp
  and -79.7, -80.4 and -79.0 dB at tt, slow and fast, against -79.8, -80.5
  and -79.1 dB at 303 mVpp before (first drawn amplifier). A 12 us
  transient read the release's tail into the harmonics at slow (-70.4 dB),
  so the run keeps its 20 us.
- **Release edge 200 ns in.** The operating point is taken with settle high,
  so the edge moved from 0.5 us to 0.2 us and the run ends 1 us after it.
  The figures at 0.05 ns are those of the longer run. At 0.2 ns steps the
  tail moved by up to 0.045 LSB (tt at 1.62 V) and the recovery by up to
  7 ns, so the step stays at 0.05 ns.
- **Trip point and spread after the shunts were resized.** In the clean CI
  run after the change, the trip code moved down by one fine stair
  (0.125 code) at every corner, to 63.94, 62.81 and 64.68, and the spread
  over 20 seeds rose from 1.12 (the new threshold deck with the first drawn
  amplifier) to 1.36 codes, against the 1.5 limit. The seeds' trip points
  are not shifted copies of the old ones (seed 1 went from 64.19 to 64.81),
  because extraction renumbers devices and the resized amplifier has fewer
  of them, so each later device takes a different mismatch draw and the 20
  seeds are a new sample. A sigma from 20 samples has a standard error of
  about 16 %. We have not run more seeds to narrow it, so the spread row's
  margin is now thin.
- **CPU sum varies between runs.** Two clean runs of ``.ci/run`` on the
  2.0 GHz machine gave the same figure in every row and 167.2 and
  200.9 CPU-minutes, 38 and 46 % of the 436.3 before. The second ran on an
  otherwise idle machine, the first with up to two other simulations for
  its first 25 minutes, so the spread is not from our own load. The stage-5
  benches must be budgeted against the higher figure.

Spin drive for eight neighbours
-------------------------------

Figures are from ``comparator_resolve``, ``comparator_offset`` and ``threshold``
through ``signoff sim`` on the extracted comparator, from design-time copies of
the resolve deck that time other nodes or swap the output stage into the
extracted netlist (not kept), and from ``flow/synapse.sh`` runs outside signoff.
The resolve figures are the slower of the two directions at slow, 10 uV past
the trip point.

- **Every bench loaded the spin with 5 fF.** In the array the spin drives the
  spins inputs of eight neighbours, and the comparator benches loaded it with
  5 fF and the channel with one buf_2 input. ``benches/spin_fanout.spice``
  now gives the eight inputs as the routed synapse presents them and an
  8-pitch tree of metal 2 and 3 at the channel's 284 um pitch, 444 fF of
  wire. With it, the drawn comparator's two minimum output inverters took
  4.68 ns for the 10 uV decision at the farthest input (3.81 ns at 10 mV),
  against the 2.8 ns that the flow timed the spins with. q switched at
  2.29 ns, so the inverters and the wire took 2.39 ns of it.
- **Output taper.** On the extracted latch with its two inverters replaced in
  the netlist, a taper of three from qb gave 2.93 to 2.98 ns over six
  sizings, a taper of four from q 2.90 to 2.92 ns over five, and the same with its
  pull-ups leading 2.86 ns, because a falling spin waits for q to fall, the
  latch's second transition, 0.24 ns after qb rises. Third and fourth stages
  of 12/5 and 32/20 um instead of 8/3.4 and 24/15 um gained 17 ps, and a
  fifth stage lost 60 ps. Drawn
  as a driver block left of the stage, with the latch and the stage left
  where they were, the 10 uV decision takes 2.95 ns at slow (2.08 ns at
  10 mV), 1.71 ns at tt and 1.32 ns at fast.
- **The latch's own wiring holds it above 2.8 ns.** From 2.91 ns with a
  taper of four, removing the extracted wiring capacitors of outa and outb
  alone gives 2.42 ns,
  those of q and qb 2.70 ns, of dinp and dinn 2.81 ns, and all of them
  2.09 ns. Wider or narrower nfets and pfets in the set-reset latch moved
  the figure by -8 to +90 ps, and wider cross-coupled pfets or nfets made it
  slower. Cutting outa's 0.56 fF
  to outb means redrawing the stage, whose offset and kickback the DAC and
  the offset rows were closed on, so the spins' budget moved instead.
- **Budget.** The resolve row holds the comparator to the flow's input delay,
  so both went from 2.8 to 3.0 ns. At 10 + 3.1 ns the routed setup slack
  at slow was -0.123 ns with the repair's setup margin at 0.2 ns, where the
  repair stopped at +0.005 ns on placement's estimate, and -0.111 ns at
  0.6 ns. At 1.0 ns the repair goes on resizing: +0.207 ns at 10 + 3.1 ns,
  -0.025 ns at 10 + 3.3 ns and +0.347 ns at 10 + 3.0 ns, with hold slack
  +0.115 and +0.096 ns at slow and fast and 636 cells. A margin of 1.5 ns
  gave +0.276 ns at 10 + 3.1 ns.
- **Driver's implants too close.** The first draw of the driver block failed
  KLayout's nsdm.1 and psdm.1 (0.38 um): the two inverters' implants stood
  0.27 um apart across the gap between their diffusions. One implant now
  spans the gap in each row, and DRC is clean.
- **Offset spread is a new sample.** The added devices renumber the
  extraction, so each of the 20 seeds draws its mismatch onto other devices,
  and the stretch row's sigma went from 5.65 to 8.17 mV (one seed at
  22.4 mV). The same extracted netlist with its devices put back in their
  old order gives 5.65 mV over the same seeds, the earlier figure, so the
  stage is unchanged and the stretch figure of 6.4 mV was met on one sample
  and missed on the other. The channel's spread is 1.33 codes at tt against
  the 1.5 limit, with 1.39 and 1.31 codes for seeds run at slow and fast.
- **Model bench stopped on buf_6.** The first clean CI run with the routed
  input cells ended SIGNOFF FAIL: the model bench writes out the standard
  cells its decks use, and had only buf_2, so its DAC-and-comparator deck
  stopped on the south neighbours' buf_6, and the Miller fault could not be
  judged either. With buf_6 added the next clean run ended SIGNOFF PASS on
  all six configurations, with model_threshold at 0.37, 0.15 and 0.29 LSB
  against 0.24, 0.15 and 0.23 before.
