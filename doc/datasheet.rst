Rudder-spin channel
===================

Rudder-spin is one stochastic neuron channel of an Ising-machine array on
SKY130. Its synapse turns the spins of eight neighbours, their weight bits, a
coupling and a bias into a 7-bit code. A C-2C DAC turns the code into a
voltage about midscale, and a StrongARM comparator compares it once per clock
with the device noise of a weakly biased pfet diode stack, buffered by a
flipped voltage follower and amplified fifty times. The spin is therefore 1
with a probability that follows a sigmoid of the code.

.. image:: sigmoid.png
   :alt: P(spin = 1) against code at tt, slow and fast, from the channel model

The noise at the comparator is Gaussian with an rms of 27 to 31 mV, and one
code moves vdac by about 6.4 mV, so

    P(spin = 1) = Phi((code - c0) / s),  s = sigma_noise / LSB = 4.2 to 4.8 codes,

where c0 is the trip code (about 64) and Phi the normal distribution. The span
from 16 % to 84 % of spins at 1 is 8.3 to 9.5 codes.

The buffer is the block that sets this channel apart. A plain source
follower's output impedance climbs with frequency and its current moves with
the amplifier's load, so the loaded gain droops and large swings distort. The
flipped voltage follower holds its current and keeps the loaded gain within
0.5 dB of unity from 100 kHz to 10 MHz, so the noise reaches the amplifier with
its full band.

Figures below name their source: the real-number model (``model/``), the
schematic (hand-written SPICE with estimated wire loads), or the extracted
layout (capacitance only). The DAC, noise source, follower, amplifier and
comparator are drawn, and every channel figure below simulates all five from
their extracted layouts, with the bias and midscale as schematics and wire
estimates on the routes between blocks. Noise figures are estimates from
ngspice ``.noise`` runs of the transistor chain, because ngspice's devices are
silent in transient and it has no periodic noise analysis.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Design
   * - bias
     - nfet beta multiplier with a res_high_po degeneration, pfet mirrors and a
       start-up that turns itself off. A one-hot trim on trim6 to trim0 shorts
       part of the resistor string.
   * - noise_source
     - Two diode-connected pfets in series from vdda, each in its own well,
       at 37 to 86 nA (55 nA at tt) from a long-channel nfet sink at 1:36 of
       ibias_noise. noise_en low ties the output to a replica stack of 24
       copies. Drawn by ``layout/noise_source.py``.
   * - fvf_buffer
     - pfet flipped voltage follower, input device with its bulk on its
       source, about 50 uA. Drawn by ``layout/fvf_buffer.py``, with node x and
       M2's gate as separate pins that the level above joins.
   * - noise_amp
     - Three-stage nested-Miller amplifier, inverting, gain Rf/Rin of 52 from
       17 identical res_high_po segments, AC-coupled through 64 MIM units of
       1 pF. While settle is high, switched resistors shunt Rf and Rin in about
       the same ratio, so Cin charges in microseconds with the loop unchanged.
       About 75 uA. Drawn by ``layout/noise_amp.py``, with the output stage's
       node and the output as separate pins that the level above joins.
   * - dac
     - C-2C ladder of 300 fF MIM units in a dummy ring, drivers supplied from
       vrefp and vrefn that take the complement of each bit, and reset switches
       to vcm_dac in a deep n-well p-well on vrefn. Drawn by
       ``layout/dac.py``.
   * - midscale
     - res_high_po dividers of the references with two decoupled taps,
       vcm_dac for the ladder reset and vcm_amp for the amplifier.
   * - comparator
     - StrongARM latch with nfet inputs (inp = vdac, inn = vamp), a NAND
       set-reset latch driven from its precharged outputs, and four output
       inverters tapered to drive the eight neighbours' inputs. It clocks
       always, and en gates only the latch. Drawn by ``layout/comparator.py``.
   * - synapse
     - SystemVerilog, one clock. Configuration chain, multiply-accumulate into
       the code, and the sequencing of the analog blocks.

Ports
-----

.. list-table:: Channel (``circuits/channel.spice``)
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - vdda
     - supply
     - analog supply: bias, noise source, buffer, amplifier
   * - vdd
     - supply
     - logic supply at the same voltage: comparator, DAC drivers and switches,
       synapse
   * - vss
     - ground
     -
   * - vrefp, vrefn
     - reference
     - 1.25 V and 0.35 V, the DAC span and midscale
   * - trim6 .. trim0
     - input
     - one-hot bias trim, all low for the nominal current
   * - noise_en
     - input
     - noise source on (from the synapse)
   * - clk
     - input
     - 50 MHz, the comparator evaluates while clk is low
   * - cmp_en
     - input
     - comparator enable (from the synapse)
   * - settle
     - input
     - amplifier settle switches (from the synapse)
   * - code6 .. code0
     - input
     - DAC code (from the synapse)
   * - dac_rst
     - input
     - ladder reset to vcm_dac (from the synapse)
   * - spin
     - output
     - the neuron's spin, for the spins inputs of eight neighbouring synapses
       (see Spin load)

.. list-table:: Synapse (``rtl/synapse.sv``)
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the channel's clock
   * - rst_n
     - input
     - asynchronous reset, released through a two-flop synchroniser
   * - spins[7:0]
     - input
     - neighbours' spins in the order N, NE, E, SE, S, SW, W, NW
   * - cfg_in, cfg_shift
     - input
     - configuration chain data and shift enable
   * - cfg_out
     - output
     - last bit of the chain, to the next channel's cfg_in
   * - noise_en_in
     - input
     - noise request, passed to noise_en through a synchroniser
   * - code[6:0], dac_rst, cmp_en, settle, noise_en
     - output
     - to the channel's ports of the same names

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - vdda, vdd
     - 1.62 to 1.98 V
     - equal corner voltage
   * - temperature
     - 0 to 70 C
     -
   * - vrefp, vrefn
     - 1.25 V, 0.35 V
     - 1 LSB = 0.9 V / 128 nominally
   * - clk
     - 50 MHz, 50 % duty
     -
   * - power at tt, 1.8 V
     - 0.298 mW
     - whole channel, five blocks extracted, spin driving eight neighbours

Configuration
-------------

The chain holds 19 bits and shifts MSB first on each rising edge with
cfg_shift high, so weights[7] enters first.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Field
     - Chain bits
     - Meaning
   * - weights[7:0]
     - 18 to 11
     - weights[k] is compared with spins[k]
   * - bias[6:0]
     - 10 to 4
     - two's complement, -64 to +63
   * - coupling[3:0]
     - 3 to 0
     - 0 to 15

The code is

    code = 64 + bias + coupling x sum over k of (+1 if weights[k] = spins[k], else -1),

saturated to 0..127 and registered on the rising edge. It is frozen while
cfg_shift is high. A larger code raises vdac and the probability of a 1.

Sequencing
----------

Times are at 50 MHz. Edges are rising clock edges after rst_n rises.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Timing
   * - reset release
     - two edges through the synchroniser
   * - ladder reset after reset
     - dac_rst high until the 4th edge, code 64 throughout
   * - settle after reset
     - falls on the 134th edge
   * - first evaluation with cmp_en high
     - cmp_en rises on the 166th edge (3.3 us)
   * - refresh
     - every 1024 cycles: code 64 for 4 cycles, dac_rst high for the middle
       2, cmp_en low for 5
   * - settle after a noise_en_in edge
     - high for 129 cycles from the edge that detects it, then cmp_en low for
       32 more cycles (640 ns)
   * - noise_en
     - follows noise_en_in three edges later, while settle is high
   * - spins
     - may change up to 13.0 ns after a rising edge: the neighbours' falling
       edge plus their comparator's resolve time at slow with 10 uV of
       overdrive, at the farthest of the eight inputs that each spin drives
       with the load below (2.95 ns on the extracted comparator in
       ``comparator_resolve`` of the clean run under Results, timed as
       3.0 ns). A decision closer to its trip point arrives later. With 27 mV
       rms of noise at slow, at most about 3 in 10,000 evaluations at the
       sigmoid's centre decide with less than 10 uV, and fewer away from it.

Spin load
~~~~~~~~~

Every figure that involves the spin is taken with it driving eight
neighbours' spins inputs over an estimate of the array's wiring
(``benches/spin_fanout.spice``). Each input is what the routed synapse puts
there: a buf_2, or a buf_6 on spins[0] and spins[1], and its pin wire of 0.6
to 2.0 fF from the flow's SPEF. The wire is estimated from the channel's size:
its five drawn blocks and the synapse's routed core take 80,830 um2, so
channels tile at a 284 um pitch, and the shortest rectilinear tree through a
channel and its eight king's-move neighbours is 8 pitches long. Taken with
three of its 2-pitch runs on metal 3 and one on metal 2, the heavier way
round, at the flow's layer capacitance (0.215 and 0.136 fF/um) and
resistance, it is 444 fF, and about 470 fF with the inputs' pin capacitance
from the ss_n40C_1v60 Liberty. The input cells and pin wires are those of the
``synapse_flow`` run in the clean run under Results. The
resolve times are read at the last input to switch, the south-west
neighbour's.

Use rules
---------

- rst_n must stay low for at least 4 us after vdda, vdd and the references
  are valid. The bias settles within about 1.5 us, and vcm_dac, which carries
  the ladder through reset, comes within 0.5 mV of its level at slow by then,
  so the ladder is captured within 0.1 LSB of where a longer hold leaves it
  (``channel`` at slow and fast, five blocks extracted). The bias starts
  only from a supply ramp (ramps from 2 us to 1 ms were run at slow and
  fast). A bias loop that collapses while the supply is up stays off until
  the supply is cycled, and a reset must follow a trim change.
- Settle is high through reset and for 128 cycles after it, and Cin
  recharges from the amplifier's output through the settle shunts while it
  is. From a fully discharged Cin that takes about 5.5 us (a design-time
  transient with the amplifier extracted, not kept), so the 4 us hold is also what lets a power-up finish charging
  Cin. A wake from any state that discharges Cin needs the same time.
- Until the first refresh, 1024 cycles after reset, the ladder sits 0.75,
  0.99 and 1.81 LSB lower than after a refresh at slow, tt and fast, so the
  trip point is up to about two codes higher (``channel``, five blocks
  extracted).
- noise_en must be low while the supplies come up. The synapse holds it low
  through reset.
- The trim is one-hot. With several bits set the highest bit sets the
  current. Every figure here is at trim 0.
- The spin is not defined until the first evaluation with cmp_en high. It
  holds the latch's power-up state through reset, settle and the hold after
  it (1 at tt and slow and 0 at fast in the channel runs), so neighbours must
  not read it before then. Through a refresh or a noise_en change it holds
  the last decision.
- cmp_en must change while clk is high, when the comparator precharges. The
  synapse's registered cmp_en does so.
- The trip code lies within about one code of 64 at every corner, with a
  spread of 1.33 codes (one sigma, 20 mismatch seeds at tt) from the
  comparator's offset. Each channel's offset can be calibrated through its
  synapse's bias word, one code a step, by finding the bias at which half the
  spins are 1 with the couplings at 0.

Characteristics
---------------

Sigmoid
~~~~~~~

.. list-table:: From the model, at code steps of one with 2000 evaluations a code
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - trip code, model (block runs)
     - 63.56
     - 62.66
     - 64.40
   * - trip code, whole chain on transistors
     - 63.94
     - 62.81
     - 64.68
   * - width, 16 % to 84 % of spins at 1 (codes)
     - 8.9
     - 8.3
     - 9.5

The model's trip code follows from block runs at the corner: the DAC's level
for every code after a refresh with its comparator clocking, the amplifier's
quiescent output, and the comparator's trip point with the DAC on one input
and the amplifier's output impedance on the other. The whole chain's trip code
is swept in the same run, and the two agree within 0.4 LSB. Both use the
five drawn blocks from their extracted layouts.

Noise
~~~~~

.. image:: noise_spectrum.png
   :alt: Output noise density of the chain at tt, slow and fast, .noise estimate

The output noise is 29.5, 27.1 and 31.2 mV rms from 10 kHz to 100 MHz at tt,
slow and fast (.noise estimate, five blocks extracted). Its band runs from 71,
56 and 89 kHz, set by the AC coupling, to 3.5, 2.5 and 5.3 MHz at -3 dB
(``model`` runs of ``make datasheet`` with the first drawn amplifier). With noise_en low the output noise is still 11.3, 10.4 and
12.1 mV rms (``noise``), from the amplifier's own noise and from the replica
stack, which at 24 copies lowers the source's density about fivefold. On the
schematics (``make noise-shares``, which reads each device's noise by name)
the sink makes 69 to 72 % of the output noise power, the diodes 18 to 21 %,
the bias 1.2 to 1.6 % and the rest, mostly the follower and the amplifier,
about 8 %.

Decorrelation
~~~~~~~~~~~~~

.. image:: autocorrelation.png
   :alt: Spin autocorrelation with its exponential fit at tt, slow and fast, from the model

The model's spin record is 200,000 clocks at the code nearest its trip code,
with seed 1. Its agreement y(dt), the fraction of spin pairs dt apart that are
equal, is fitted with y = A exp(-K dt) + (1 - A) over 0 to 1 us
(``model/decorrelation.py``). The uncertainty is the spread of K over ten
blocks of the record, divided by the square root of ten.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - K (1/s)
     - 2.15e7
     - 1.55e7
     - 2.98e7
   * - statistical uncertainty of K, one sigma (1/s)
     - 2.1e5
     - 1.9e5
     - 1.6e5
   * - A
     - 0.501
     - 0.502
     - 0.501

At slow, K is 1.55e7 against the stretch figure of 1.5e7, a margin of 3.1 %,
or about 2.5 sigma of the record. K at slow is set by the upper edge of the
noise band, 2.5 MHz. The diode stack runs at 37 nA at slow, where its
small-signal resistance (2.5 Mohm) and the 18.4 fF of noise_out, the
follower's input included, put a pole at 3.43 MHz (``source_pole``, extracted),
and that pole and the amplifier's own 3.82 MHz together set the edge. More
sink current or less capacitance on noise_out would raise K. The measured y dips about 0.01 under its plateau between 150
and 400 ns, which the single exponential leaves out. The AC coupling's low
corner makes the noise slightly anticorrelated at those lags.

DAC
~~~

.. image:: dac_inl.png
   :alt: End-point INL of the extracted DAC at tt, slow and fast

The step is 6.43, 6.48 and 6.36 mV at tt, slow and fast on the extracted
layout, loaded by the extracted comparator. The end-point INL without mismatch
is 0.22, 0.20 and 0.43 LSB, and with 20 mismatch seeds at each corner it stays
under 0.45 LSB. Between refreshes vdac drifts 0.14, 0.12 and 0.54 LSB at
code 64, most at fast, where the ladder's leakage at 70 C adds to the drawn
comparator's gate charge.

.. image:: dac_layout.png
   :alt: DAC layout

The core is an array of 5 by 10 MIM units of 12 um with the active units
inside a ring of dummies, and a slice of inverter, driver and reset switch per
bit. It is 12,732 um2 and DRC-clean in Magic and KLayout, and matches its
schematic in netgen.

Amplifier
~~~~~~~~~

.. image:: amp_response.png
   :alt: Closed-loop gain of the noise amplifier at tt, slow and fast

The closed-loop gain from the buffer input peaks at 34.12, 34.17 and
34.06 dB at tt, slow and fast, with an upper -3 dB point of 5.57, 3.98 and
8.02 MHz, on the extracted amplifier and follower.

Layouts
~~~~~~~

Every drawn block is DRC-clean in Magic and KLayout, matches its schematic in
netgen, and has its own configuration of kind analog with one row on the
block alone. The figures below are from the clean run named under Results.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Block
     - Area (um2)
     - Row on the block alone, worst corner
   * - dac
     - 12,732
     - INL with 20 seeds at tt 0.21 LSB (at most 1.0)
   * - noise_source
     - 4,618
     - noise_out's pole with the follower's input 3.43 MHz at slow (at least
       2.9)
   * - fvf_buffer
     - 1,089
     - loaded gain error 0.40 dB at fast (at most 1.0)
   * - noise_amp
     - 49,943
     - bandwidth 3.82 MHz at slow (at least 1.5)
   * - comparator
     - 336
     - offset 0.31 mV at fast (within 1), 10 uV decision at the farthest of
       eight neighbours' inputs 2.95 ns at slow (at most 3.0, the flow's
       budget), 1.47 fF of wiring on inp (at most 3)

.. image:: noise_source_layout.png
   :alt: Noise source layout

.. image:: fvf_buffer_layout.png
   :alt: Follower layout

.. image:: noise_amp_layout.png
   :alt: Amplifier layout

.. image:: comparator_layout.png
   :alt: Comparator layout

The comparator's trip point has a spread of 8.17 mV (one sigma, 20 seeds at
tt), which misses the project's stretch figure of 6.4 mV. The same extracted
stage with its devices in the order of the previous layout, which gives each
seed other draws, gives 5.65 mV; a sigma from 20 seeds has a standard error of
about 16 % (the reordered runs were hand runs of the offset deck's seed decks,
not kept). With the spin driving the eight neighbours' inputs (see Spin load),
its decision reaches the last of them 2.08, 2.33, 2.63 and 2.95 ns after the
clock falls at slow with 10 mV, 1 mV, 100 uV and 10 uV of overdrive
(``comparator_resolve`` in the clean run), and 1.71 and 1.32 ns with 10 uV at
tt and fast (``signoff sim`` of the same bench on b1b438e, whose comparator is
the one released; the row is judged at slow only). All are extracted.

Results
-------

Every row of the channel configuration, from one run of ``.ci/run`` on a clean
clone of 1297476 on 2026-12-22, which runs ``signoff run`` on every configuration in
``signoff/``. All six ended SIGNOFF PASS. In every transistor row the DAC,
noise source, follower, amplifier and comparator are simulated from their
extracted layouts, and the bias and midscale from their schematics. A dash
marks a corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 28 16 12 12 12 20

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - From
   * - channel patterns correct
     - 32 of 32
     - 32
     - 32
     - 32
     - five blocks extracted
   * - channel sequence patterns correct
     - 16 of 16
     - 16
     - 16
     - 16
     - five blocks extracted
   * - vamp's move across a refresh (LSB)
     - under 1
     - 0.023
     - 0.012
     - 0.021
     - five blocks extracted
   * - power (mW)
     - at most 1.5
     - 0.298
     - \-
     - \-
     - five blocks extracted
   * - buffer gain error (dB)
     - at most 1.0
     - 0.32
     - 0.27
     - 0.39
     - five blocks extracted
   * - buffer phase margin (deg)
     - at least 45
     - 80.0
     - 76.7
     - 86.3
     - five blocks extracted
   * - amplifier gain (dB)
     - 33 to 35
     - 34.11
     - 34.16
     - 34.04
     - five blocks extracted
   * - amplifier bandwidth (MHz)
     - at least 1.5
     - 5.39
     - 3.82
     - 7.90
     - five blocks extracted
   * - amplifier phase margin, settle low and high (deg)
     - at least 45
     - 70.0
     - 71.2
     - 68.6
     - five blocks extracted
   * - amplifier gain margin, settle low and high (dB)
     - at least 10
     - 18.8
     - 19.1
     - 18.7
     - five blocks extracted
   * - THD at 300 mVpp, 500 kHz (dB)
     - at most -40 (stretch -50)
     - -79.9
     - -80.8
     - -79.1
     - five blocks extracted
   * - swing in the THD bench (mVpp)
     - at least 300
     - 308
     - 307
     - 308
     - five blocks extracted
   * - output noise, 10 kHz to 100 MHz (mV rms)
     - 10 to 40
     - 29.5
     - 27.1
     - 31.2
     - .noise estimate, five blocks extracted
   * - DAC INL, 20 seeds (LSB)
     - at most 1.0
     - 0.23
     - 0.22
     - 0.45
     - five blocks extracted
   * - DAC step (mV)
     - 6.33 to 7.73
     - 6.43
     - 6.48
     - 6.37
     - five blocks extracted
   * - DAC drift between refreshes (LSB)
     - under 1
     - 0.11
     - 0.12
     - 0.54
     - five blocks extracted
   * - bias current after a supply ramp, worst trim
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - schematic
   * - comparator errors of 36 reads
     - 0
     - 0
     - 0
     - 0
     - five blocks extracted
   * - settle release, back within 1 LSB (ns)
     - at most 640
     - 55
     - 96
     - 64
     - five blocks extracted
   * - settle release at fast and 1.62 V (ns)
     - at most 640
     - \-
     - \-
     - 57
     - five blocks extracted
   * - release tail when cmp_en returns, 640 ns after settle falls (LSB)
     - within 0.5
     - -0.10
     - -0.13
     - +0.09
     - five blocks extracted
   * - release tail at fast and 1.62 V (LSB)
     - within 0.5
     - \-
     - \-
     - -0.13
     - five blocks extracted
   * - trip code after a refresh
     - 62 to 66
     - 63.94
     - 62.81
     - 64.68
     - five blocks extracted
   * - trip code reversals
     - 0
     - 0
     - 0
     - 0
     - five blocks extracted
   * - trip code spread, 20 seeds (sigma, codes)
     - at most 1.5
     - 1.33
     - \-
     - \-
     - five blocks extracted
   * - model threshold against the chain (LSB)
     - at most 1.0
     - 0.37
     - 0.15
     - 0.29
     - model and five blocks extracted
   * - decorrelation rate K (1/s)
     - at least 6e6 at slow (stretch 1.5e7)
     - 2.15e7
     - 1.55e7
     - 2.98e7
     - model, from five blocks extracted
   * - synapse testbench errors, codes checked
     - 0, at least 1000
     - 0, 45722
     - \-
     - \-
     - RTL
   * - unknown output bits after reset
     - 0
     - 0
     - \-
     - \-
     - RTL
   * - setup and hold slack after routing (ns)
     - at least 0
     - \-
     - 0.35, 0.12
     - 5.17, 0.10
     - routed netlist
   * - route violations
     - 0
     - 0
     - \-
     - \-
     - routed netlist
   * - DRC (Magic, KLayout) and LVS (netgen) of the five drawn blocks
     - clean, match
     - clean, match
     - \-
     - \-
     - layout

The synapse's flow times the slow corner with ss_n40C_1v60 and the fast corner
with ff_n40C_1v95 Liberty, because these cells are slower cold than hot at
1.6 V and the kit has no view at 0 C. The spins' input delay is half the
period plus 3.0 ns, which covers the extracted comparator's 10 uV decision at
slow at the farthest of the eight neighbours' inputs (2.95 ns, see Spin load),
and half the period plus 0.95 ns for hold, under its 10 mV decision at fast
(0.98 ns). It is routed at 40 % utilisation in 12,112 um2 of core with 636
cells.

Verification
------------

Five slips are planted by patches that signoff applies to a copy of the
project, and each is caught. The two circuit slips are planted in the layout
script and the netlist together, because the rows simulate the extracted
layout.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Slip
     - Caught by
     - Figure with the slip
   * - the follower's input pair drawn with its well on vdda, and its bulk on
       vdda in the netlist
     - buffer_gain
     - 1.93 dB at fast (0.39 dB without)
   * - the first Miller capacitor drawn 96 um wide instead of 9.6 um
     - decorrelation
     - K = 3.2e6 1/s at slow (1.55e7 without)
   * - the comparator's dinp bar drawn on to the cell's edge while dinn's keeps
       its length
     - comparator_offset
     - 11.77 mV at fast (0.31 mV without)
   * - one DAC unit without its top-plate via
     - LVS of the DAC
     - 15 MIM devices in the layout against 14 in the schematic
   * - the code register giving the shift freeze priority over a refresh
     - synapse_bench
     - 120 errors (0 without)

The crossing of slow transistors with low passives cannot be set as a row,
because a row's conditions cannot move the resistor and MIM corners. It is
kept by a ``signoff sim`` run of ``release`` at that crossing (``make
crossings`` holds the corner), and listed in ``signoff/pending``. With the five
drawn blocks extracted and the resized settle shunts the recovery there is
58 ns and the tail at the end of the hold -0.13 LSB (a ``signoff sim`` run),
against 501 ns with the first drawn amplifier and 386 ns on the schematics. Every other crossing of the specification's
ranges is recorded in ``doc/crossings.rst``, from runs on the schematics before
the noise path and the comparator were drawn. The crossings have not been run
again on the drawn blocks.

The plots on this page are drawn by ``make datasheet`` (``doc/plots.py``) from
runs of ``model``, ``amp`` and ``dac`` (without mismatch) at the three corners,
and are committed with their generator. They were drawn on the previous
revision, with the first drawn amplifier, and have not been drawn again since
its settle shunts were resized (its band at slow moved from 3.98 to 3.82 MHz).
