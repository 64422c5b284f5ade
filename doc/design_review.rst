Design review
=============

The channel plan was reviewed before design work by reading it against the
specification, working concrete cases at the worst corner with real loads.
Each finding below holds a failing case, its severity, the fix that the design
carries and the test or run that covers it.

The figures in the failing cases are the review's hand calculations on the
plan, not simulations. What the design does now is given by the benches that
cover each finding, in the results table of the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 uA follower loaded by the 1 pF bottom plate of Cin and by Rin has
       too little gm. A small capacitance at node X leaves about 24 degrees of
       margin, and one large enough for 45 degrees lets the output impedance
       reach 5 kohm at 10 MHz, so the loaded gain peaks above 1 dB.
     - serious
     - Follower at about 50 uA (gm near 0.5 mS), with about 0.9 pF at node X.
     - ``buffer_loop`` and ``buffer`` at every corner, with the bottom plate
       estimate at its high value. ``make crossings`` (fast_passives_high).
   * - R2
     - The noise source leaves the follower's input window. Narrow diodes
       need 1.64 V at slow-cold, which pushes the sink into triode, and wide
       ones sit above the window top at fast, which pushes the output device
       into triode.
     - serious
     - Diode stack referenced to vdda and sized against both edges. The
       follower's devices are wide so that the window top sits near vdda - 1.0 V.
     - ``buffer`` prints both window margins at every corner. ``make
       crossings`` (fast_low_supply).
   * - R3
     - The ladder is captured at a code other than 64, because code bits and
       dac_rst leave the flops on one edge through unequal buffers, or a
       refresh lands inside a configuration shift.
     - serious
     - The code is held at 64 from one cycle before dac_rst rises until one
       cycle after it falls. A refresh takes priority over the shift freeze.
     - ``channel`` judges a pattern 12 LSB from threshold on the first
       enabled cycle after reset and runs through the first refresh. The
       first group of ``make channel`` leaves reset straight into code 120.
       ``synapse_bench`` shifts a configuration across a refresh at 9
       offsets and checks code 64 around every dac_rst, and the planted
       fault that gives the freeze priority over the refresh fails it.
   * - R4
     - DC steps at the AC-coupled amplifier blind the channel. A noise_en step
       clips vamp for about 11 us, and power-up charges Cin through Rf for
       20 to 50 us.
     - serious
     - Settle switches across Rf and Rin, raised by the synapse for 128 cycles
       after reset and after each noise_en edge, with cmp_en low.
     - ``channel`` starts from a supply ramp at every corner, toggles
       noise_en and applies patterns 12 LSB from threshold after each edge.
   * - R5
     - A NAND latch behind the output inverters sees both inputs low in every
       precharge, so the spin reads 1 for half of each cycle.
     - serious
     - The NAND latch is driven straight from the precharged-high outputs of
       the StrongARM stage.
     - ``comparator`` reads the spin in both clock phases and with en low.
       ``channel`` reads it in both phases.
   * - R6
     - Plain inverter drivers make vdac fall as the code rises, so the spin
       probability falls as the field rises.
     - serious
     - Every driver takes the complement of its bit.
     - ``dac`` prints the slope sign. ``channel`` applies a field of +12.
   * - R7
     - About 3 fF of parasitic capacitance on each inner ladder node gives
       1.3 to 1.5 LSB of end-point INL with 50 fF units.
     - serious
     - Ladder sized for the estimated node capacitance. The estimate is
       replaced by extraction once the DAC is drawn.
     - ``dac`` on the extracted layout with 20 mismatch seeds at every corner,
       in both configurations. The bench no longer prints each inner node's
       capacitance, because extraction renumbers the devices that it read.
       The drawn values are in the design notes.
   * - R8
     - The noise budget left out the sink's shot noise, which raises the
       source density from about 200 to 350 nV/rtHz.
     - minor
     - Sink counted, and the design centred between the ceiling at fast and
       the headroom at slow.
     - ``noise`` at every corner, listing the main contributors.
   * - R9
     - Ladder leakage at 70 C drifts the floating nodes about 0.8 LSB between
       refreshes every 4096 cycles.
     - minor
     - Refresh every 1024 cycles.
     - ``dac_hold`` over two refresh periods at every corner.
   * - R10
     - With one vcm node, the charge dumped at each refresh reaches vamp
       fifty times larger through the amplifier's noise gain.
     - serious
     - Two taps of the divider, vcm_dac and vcm_amp, decoupled apart.
     - ``channel``, with vamp's move across the refresh as a project row.
   * - R11
     - Midrail switches at vcm = 0.9 V have no overdrive at 1.62 V and
       slow-cold, so DAC reset and settle crawl.
     - serious
     - vcm at 0.8 V with references at 1.25 V and 0.35 V.
     - ``dac`` prints the reset settling error. ``channel`` at slow.
   * - R12
     - noise_out follows its supply, so ripple on a shared logic supply
       between 100 kHz and 4 MHz reaches vamp fifty times larger.
     - serious
     - Separate analog supply vdda. Benches feed each supply through a real
       impedance.
     - ``amp`` prints the gain from vdda to vamp.
   * - R13
     - Trim bit 6 at twice the current takes the amplifier tail and the noise
       sink out of saturation at slow-cold.
     - minor
     - Bit 6 at about 1.6 times, rows held at trim 0, several bits give the
       highest current.
     - ``bias_startup`` covers all eight trims. ``make crossings``
       (slow_trim6).
   * - R14
     - StrongARM kickback on the floating DAC node moves the threshold by
       1 to 3 LSB with corner.
     - minor
     - The model's threshold comes from a sweep through the real ladder and
       comparator.
     - ``threshold`` sweeps the real ladder and comparator at every corner.
       The model takes the kick from block runs of the ladder with its
       comparator clocking, and ``model_threshold`` compares it with the same
       sweep at every corner.
   * - R15
     - The channel transient dominates CI time.
     - minor
     - Channel run budget of 5 minutes of one thread at one corner.
     - CI wall time recorded at each landing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Settle switches that short Rf and Rin outright raise the amplifier's
       high-frequency feedback factor from about 1/51 to about 1/2. The loop
       then crosses near 100 MHz and oscillates after reset and after each
       noise_en edge, and the error left on Cin is amplified fifty times.
     - serious
     - While settle is high, Rf and Rin are shunted by switched resistors in
       the same 50:1 ratio, so the loop gain does not change.
     - ``amp_loop`` prints both margins with settle low and with settle high.
   * - S2
     - The settle pulse after reset can end before the bias has started,
       leaving Cin uncharged and the spin stuck at 1 for tens of microseconds.
     - serious
     - rst_n must stay low for at least 4 us after vdda and the references
       are valid. The datasheet states it.
     - ``channel`` starts from 0 V with that minimum at every corner.

Review of the first landing
---------------------------

The first whole channel was reviewed by reading every circuit and bench and
the channel's waveforms at tt, and by a few short decks (the comparator's trip
point along a slow ramp at two time steps, the whole chain's trip point over
codes 60 to 72 at each corner, and the bias from 1 ms supply ramps). The
failing-case figures below are from those review decks, which are not part of
the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - When settle falls, vamp dips about 200 mV and needs about 150 ns to
       come back within 1 LSB, while cmp_en rises on the same clock edge. A
       pattern 12 LSB below threshold applied then reads 1 for about 100 ns.
     - serious
     - The dummy switches turn on as the main switches turn off and are
       resized, which shrinks the lobe at tt and fast but not at slow. The
       synapse keeps cmp_en low for 32 cycles (640 ns) after settle falls,
       against a worst recovery of 386 ns over the corners and crossings.
     - ``release`` at every corner, with the project row that vamp is back
       within 1 LSB before cmp_en rises. ``channel`` applies a
       pattern on the wrong side on the first cycle with cmp_en high after
       reset, after each noise_en edge and after the refresh.
   * - L2
     - The ladder is captured while the comparator idles, and the
       comparator's gate charge moves the floating DAC output by about 26 mV
       once it clocks again, so the trip point sits 2.5 to 7.5 LSB above
       code 64.
     - serious
     - The StrongARM stage clocks at all times and cmp_en gates only the
       set-reset latch, so the ladder is captured with the comparator in its
       operating state. The larger DAC of L3 removes most of what remained,
       and vcm_amp is re-centred for the rest.
     - ``threshold`` at every corner, with the project row that the trip
       point lies within 2 LSB of code 64, and with 20 mismatch seeds at tt.
       ``model_threshold`` compares the model against the same sweep, run
       again inside ``model``.
   * - L3
     - The DAC step is 5.6 to 5.8 mV against 7.03 mV, because the comparator,
       reset switches and wiring load a ladder with 46 fF units.
     - serious
     - Units of about 300 fF (12 um), with the drivers and reset switches
       resized. A project row holds the step within 10 % of 7.03 mV.
     - ``dac`` prints lsb_mv at every corner on the extracted layout.
   * - L4
     - With a time step that may reach 0.5 ns, ngspice resolves a StrongARM
       decision within about 11 mV of its trip point wrongly or toggling.
     - serious
     - Every bench that reads decisions within a few LSB of threshold limits
       the step to 0.05 ns through each evaluation.
     - ``threshold``, and ``make threshold-halfstep``, which repeats it at
       half the step. The comparator's trip point in ``model`` is read with
       the step held at 0.05 ns.
   * - L5
     - The comparator's random offset was never simulated.
     - minor
     - The threshold bench runs with 20 mismatch seeds at tt.
     - ``threshold`` with 20 seeds, and its spread row.
   * - L6
     - The first refresh comes after the channel run ends, so no refresh has
       run on transistors.
     - minor
     - A second channel run through the first refresh.
     - ``channel`` at every corner, with vamp's move across the refresh as a
       project row.
   * - L7
     - The bias starts only from a supply ramp, and a loop that collapses
       while the supply is up stays off.
     - minor
     - Starts from 1 ms ramps recorded among the crossings, and the rule
       stated in the README's use rules.
     - ``make crossings`` (slow_ramp_1ms and fast_ramp_1ms).
   * - L8
     - The spin holds the latch's power-up state through reset and settle.
     - minor
     - Stated in the README's use rules.
     - README use rules. The datasheet will repeat it.

Review of the plan for the remaining work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Holding cmp_en low after settle moves the first enabled evaluation
       past the point where the channel testbench judges pattern 0, which is
       then judged on the latch's power-up state.
     - serious
     - The channel testbenches start their patterns on the cycle on which
       cmp_en rises, and count a pattern wrong unless an evaluation with
       cmp_en high falls between applying and judging it.
     - ``channel``.
   * - P2
     - A model that takes its trip point from the chain sweep that its
       threshold row compares against can never fail that row.
     - serious
     - The model's threshold follows from block runs at the corner: the DAC's
       level for every code after a refresh with its comparator clocking, vamp's
       quiescent level from the amplifier, and the comparator's trip point with
       the DAC on one input and the amplifier's output impedance on the other.
       The ``model`` bench then sweeps the whole chain again with the deck of
       ``threshold`` and compares the two.
     - ``model_threshold`` at every corner (0.28 to 0.40 LSB).
   * - P3
     - A first Miller capacitor three times too large leaves K at slow near
       the 6e6 limit, so the model fault would be caught by chance.
     - serious
     - The model fault is the first Miller capacitor drawn 102 um wide instead
       of 10.2 um, ten times its value. At slow it gave K = 3.1e6 1/s against
       1.53e7 1/s on the clean tree, before its entry was committed.
     - ``tests/faults/miller_capacitor_tenfold.patch``, which fails
       ``decorrelation``.
   * - P4
     - The spins change after the falling clock edge, so the path from spins
       to the registered code has half a cycle less the comparator's resolve
       time, and a flow with no input delay passes it.
     - serious
     - An input delay on spins of half the period plus the comparator's
       resolve time at slow (11.5 ns) in the flow's constraints. The nine codes
       that the count of agreeing neighbours selects are formed from the
       configuration alone, so only the count and a select follow the spins.
     - ``synapse_flow``: setup slack +1.07 ns at ss_n40C_1v60 on the spins'
       path after routing, with a 5 % derate.
   * - P5
     - A layout fault aimed at the INL row voids the run instead of failing
       it, because the dac bench reaches inner ladder nodes by name.
     - serious
     - The missing-via fault is judged by LVS, and the inner ladder nodes are
       labelled in the top cell.
     - fault_layout in ``signoff/dac.toml``, and ``dac`` on the extracted
       netlist.

Review of the model and synapse landing
---------------------------------------

The landing that completed the specification was reviewed by reading every
changed circuit, the model and its command bench, the synapse, the flow's
corners, the datasheet and the lock, and by a clean CI run with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Set-up installed pytest and matplotlib with the interpreter's own pip.
       Where python3 is the distribution's (externally managed), set-up
       stopped with exit 2 and neither ``make channel`` nor ``make test``
       started.
     - serious
     - ``make setup`` makes a virtual environment under ``build/`` that sees
       the system's site packages (KLayout and NumPy) and installs the two
       packages into it. Every Python step of the Makefile and of the benches
       runs from it.
     - ``.ci/run`` on a clean clone with PATH limited to the system's
       directories, where python3 is the distribution's 3.13.
   * - M2
     - K at slow was 2 % above the stretch figure and set by noise_out's
       pole together with the amplifier's band, and 5 fF more on noise_out
       took the stretch figure away. Nothing bounded that node before it was
       drawn.
     - serious
     - noise_out's routing budget of 2 fF in the drawn source, a project row
       on its pole, and K at slow given again with the path extracted. The
       extracted node carried 17.7 fF, so the sink now runs at 1:36, and the
       first Miller capacitor is 190 fF.
     - ``source_pole`` in the noise source's configuration; ``model`` at slow
       on the extracted path (README).
   * - M3
     - With noise_en low the amplifier still carries about 8 mV rms, so a
       code within about 3 LSB of threshold decides at random.
     - minor
     - The deterministic mode of the next stage.
     - Next stage.
   * - M4
     - The bias has no start-up once the supply is up, and a power-down mode
       would leave it off.
     - minor
     - A start-up that acts with the supply up, with power-down.
     - Next stage.
   * - M5
     - The locked DAC row's description named every corner while it runs at
       the typical corner.
     - minor
     - The lock's description was corrected; no limit changed.
     - ``signoff lock``.
   * - M6
     - The flow's input delay on the spins took the comparator's resolve
       time at 1 LSB of overdrive, while in operation it often decides with
       far less.
     - minor
     - The comparator's configuration measures the resolve time against
       overdrive on the extracted layout at slow down to 10 uV, and the
       flow's input delay takes the 10 uV figure.
     - ``comparator_resolve`` in the comparator's configuration;
       ``synapse_flow``.

Review of the plan for drawn blocks and modes
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Once a block is extracted, the loop benches that broke their loops
       across an estimated route inside it measure nothing, and the benches
       that read devices by instance name fail.
     - serious
     - The buffer's x and gate and the amplifier's drive and out are ports,
       joined in the level above, and the loop probes sit on those joins.
       The window margins come from an input ramp. The per-device noise
       shares run outside CI on the schematics (``make noise-shares``).
     - ``buffer_loop``, ``amp_loop``, ``buffer`` and ``noise`` at every corner
       with every drawn block extracted.
   * - Q2
     - Faults planted only in netlists stop reaching what is simulated once
       the layouts are listed.
     - serious
     - The follower-bulk and Miller slips are planted in the layout script
       and the netlist together, built with ``make layout``.
     - Both fault entries in ``signoff/rudder.toml``.
   * - Q3
     - Four more configurations and extracted channel runs could push CI past
       its limits on two cores.
     - serious
     - The configurations run side by side, and the Makefile prints each
       one's wall and CPU time and their sum.
     - The CI run's times (README).
   * - Q4
     - The settle state keeps the 50:1 ratio and leaves 4 to 5 mV rms at
       vamp, so it cannot serve as a deterministic mode.
     - serious
     - A state that takes out the fifty-fold path, in the next stage.
     - Next stage.
   * - Q5
     - Four channels on today's bias would split each mirror four ways.
     - serious
     - One bias branch per channel and line, in the cluster stage.
     - Cluster stage.
   * - Q6
     - The drawn comparator's input may load the DAC, whose step at fast is
       1 % above its floor.
     - minor
     - inp carries at most 3 fF of wiring, printed from extraction, and the
       dac bench ran at fast with the extracted comparator before the layout
       was listed.
     - ``comparator_load`` in the comparator's configuration; ``dac_step`` at
       fast.
   * - Q7
     - A 1 mV offset row can fail on the schematic alone with unequal source
       impedances or a coarse time step.
     - minor
     - Both inputs are driven through equal impedances and the step is held
       at 0.025 ns through each decision.
     - ``comparator_offset``. On the first drawn layout the offset at tt and
       the 10 uV decision at slow came out the same at half the step
       (0.0125 ns), in design-time runs.
   * - Q8
     - The ideal capacitor standing for Cin's bottom plate fails LVS once the
       amplifier is drawn.
     - minor
     - Removed with the wire estimates. The extracted bottom plate is 0.50 pF
       to vss.
     - LVS of the amplifier.

Review of the drawn noise path and comparator
---------------------------------------------

The landing that drew the noise source, the follower, the amplifier and the
comparator was reviewed by reading every changed file, by a clean CI run on an
8-core 2.0 GHz Xeon with an empty HOME, and by a rerun of ``release`` at slow
with vamp written out.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - CI took 67.3 minutes and 436.3 CPU-minutes on the 2.0 GHz machine, so
       a 2-core machine would pass CI's 120-minute limit by far. The
       threshold runs, the two whole-channel runs and the DAC runs took most
       of it.
     - serious
     - The 32 channel patterns run after the channel sequence's power-up in
       one bench, with rst_n held 4 us instead of 10 us. The threshold bench
       holds its 0.05 ns step only through each decision and each falling
       dac_rst edge, with one evaluation per code over codes 60 to 68. The
       DAC bench steps at most 0.5 ns, the distortion bench runs one
       transient instead of three, and the release bench starts 200 ns before
       its edge. Every row, corner, seed and fault is kept.
     - The CPU line of the README, from clean CI runs before and after on
       the same machine.
   * - U2
     - At slow, vamp is still 0.9 LSB off its level when cmp_en returns
       640 ns after settle falls, and the release row measures where that
       slow tail crosses 1 LSB, so its figure is ill-conditioned.
     - serious
     - Both settle shunt paths are about five times higher in resistance,
       with switches and dummies five times smaller and the 50:1 ratio kept,
       so the charge left on Cin shrinks with them. The tail is now within
       0.14 LSB at every corner and crossing.
     - ``release`` at every corner and at fast with 1.62 V, which prints the
       tail 640 ns after the edge, held to 0.5 LSB by the rows release_tail
       and release_tail_low_supply.
   * - U3
     - The flow's setup slack is 0.29 ns with the comparator's resolve time
       in the spins' input delay, and anything added on the spins' path or
       on inn eats it.
     - minor
     - The flow is run again whenever the comparator or the spins' path
       changes, with its input delay and the resolve row moved together.
     - ``synapse_flow`` and ``comparator_resolve_10uv``. The deterministic
       mode's route on inn is checked by the flow run that comes with it.
   * - U4
     - The noise source's layout holds an empty region left when the replica
       was cut to 24 copies.
     - minor
     - The source is compacted when it is next redrawn, for twice the
       decorrelation rate.
     - The noise source's configuration at that redraw.
   * - U5
     - The DAC step at fast is 0.47 % above its floor, so anything added on
       inp takes it away.
     - minor
     - Nothing goes in series with inp: the deterministic mode switches the
       vamp side.
     - ``dac_step`` at fast, run again with the modes.
   * - U6
     - ``make channel`` ran about 25 minutes on a fresh clone and printed
       nothing until the end.
     - serious
     - The 32 patterns run as eight groups of four side by side, each from
       an operating point with the supplies up and the synapse in reset, and
       each group prints its spins as it ends.
     - ``make channel`` on a fresh clone, timed in the README.
   * - U7
     - The spin drives eight neighbours, but benches loaded it with 5 fF: the
       10 uV decision took 4.68 ns, not 2.8.
     - serious
     - A four-inverter taper; spins timed at 3.0 ns.
     - ``comparator_resolve_10uv``, ``synapse_flow``.
