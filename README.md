# rudder-spin

Rudder-spin is a stochastic neuron channel for an Ising-machine array on SKY130. A synapse turns eight neighbour spins, their weights, a coupling and a bias into a 7-bit code. A C-2C DAC turns that code into a voltage about midscale, and a StrongARM comparator compares it once per clock with device noise that a flipped voltage follower buffers and a nested-Miller amplifier raises fifty times. The spin is therefore 1 with a probability that follows a sigmoid of the code, centred on code 64.

The follower is the block that sets this channel apart. A plain source follower's output impedance climbs with frequency and its current moves with the amplifier's load, so loaded gain droops and large swings distort. The flipped voltage follower holds its current and keeps the buffer within 0.5 dB of unity up to 10 MHz with the amplifier on it.

```
 trim[6:0] -> bias ---- ibias_noise, ibias_buf, ibias_amp
 noise_en  -> noise_source -> fvf_buffer -> Cin -- Rin --+-- noise_amp (x50) -- vamp --+
                                                         +---- Rf (settle shunts) --+    |
                                                                                         +-- comparator -- spin
 spins[7:0], cfg -> synapse -> code[6:0], dac_rst -> dac (C-2C) ------------- vdac ---+
                               settle, cmp_en, noise_en   ^ vcm_dac
 vrefp, vrefn ----------------------------------> midscale -- vcm_amp -> noise_amp (+)
```

## Status

Every block is a hand-written transistor circuit. The DAC, the noise source, the follower, the amplifier and the comparator are drawn by short klayout.db scripts and simulated from their extracted layouts (capacitance only) in every bench of the channel configuration. The bias and the midscale dividers stay schematics until the top level is drawn. The real-number model takes its parameters from block runs at each corner and agrees with the transistor chain's trip point within 0.3 LSB. The synapse has its own testbench against the model, a reset test and a run through the stock OpenROAD flow. Every row of the specification and of the project is met at tt, slow and fast, and `signoff run` ends SIGNOFF PASS on all six configurations. One stretch figure, which gates nothing, is missed: the comparator's offset spread, 8.17 mV against 6.4 mV (see below). The datasheet is `doc/datasheet.rst`, and the crossings of the specification's ranges are recorded in `doc/crossings.rst` (run on the schematics before the noise path and the comparator were drawn, and not run again since). `signoff/pending`, which CI prints, holds one crossing that signoff cannot keep as a row.

## Results

All figures below are from one run of `.ci/run` on a clean clone of 1297476 (2026-12-22, 16.1 minutes on an 8-core AMD EPYC) with an empty HOME, which runs `signoff run` on every configuration in `signoff/`. All six configurations ended SIGNOFF PASS. Worst means the worst of tt, slow and fast. In the channel configuration every drawn block is extracted: DAC, noise source, follower, amplifier and comparator. signoff's own tables call those rows schematic figures, because the configuration is of kind models. The datasheet gives every corner.

| row | limit | worst | where | from |
|---|---|---|---|---|
| channel patterns correct (noise off, 12 LSB from threshold) | 32 of 32 | 32 | every corner | five blocks extracted |
| channel sequence patterns correct (after reset, both noise_en edges and the first refresh, in the same run) | 16 of 16 | 16 | every corner | five blocks extracted |
| vamp's move across a refresh | under 1 LSB | 0.023 LSB | tt | five blocks extracted |
| power at tt | at most 1.5 mW | 0.298 mW | tt | five blocks extracted |
| buffer gain error, 100 kHz to 10 MHz | at most 1.0 dB | 0.39 dB | fast | five blocks extracted |
| buffer gain error, follower alone drawn | at most 1.0 dB | 0.40 dB | fast | follower extracted |
| buffer phase margin | at least 45 deg | 76.7 deg | slow | five blocks extracted |
| amplifier peak gain | 33 to 35 dB | 34.04 to 34.16 dB | fast, slow | five blocks extracted |
| amplifier bandwidth | at least 1.5 MHz | 3.82 MHz | slow | five blocks extracted |
| amplifier bandwidth, amplifier alone drawn | at least 1.5 MHz | 3.82 MHz | slow | amplifier extracted |
| amplifier phase margin, settle low and high | at least 45 deg | 68.6 deg | fast | five blocks extracted |
| amplifier gain margin, settle low and high | at least 10 dB | 18.7 dB | fast | five blocks extracted |
| THD at 300 mVpp and 500 kHz | at most -40 dB (stretch -50) | -79.1 dB | fast | five blocks extracted |
| output swing in the THD bench | at least 300 mVpp | 307 mVpp | slow | five blocks extracted |
| output noise, 10 kHz to 100 MHz (.noise estimate) | 10 to 40 mV rms | 27.1 to 31.2 mV | slow, fast | five blocks extracted |
| settle release, back within 1 LSB | at most 640 ns (the cmp_en hold) | 96 ns | slow | five blocks extracted |
| settle release at fast and 1.62 V (a crossing) | at most 640 ns | 57 ns | fast, 1.62 V | five blocks extracted |
| release tail when cmp_en returns, 640 ns after settle falls | within 0.5 LSB | -0.13 LSB | slow | five blocks extracted |
| release tail at fast and 1.62 V (a crossing) | within 0.5 LSB | -0.13 LSB | fast, 1.62 V | five blocks extracted |
| trip point after a refresh | code 62 to 66 | 62.81 to 64.68 | slow, fast | five blocks extracted |
| trip point spread, 20 seeds | sigma at most 1.5 codes | 1.33 codes | tt | five blocks extracted |
| model threshold against the chain's trip point | at most 1.0 LSB | 0.37 LSB | tt | model and five blocks extracted |
| decorrelation rate K | at least 6e6 1/s at slow (stretch 1.5e7) | 1.55e7 1/s | slow | model, from five blocks extracted |
| DAC end-point INL, 20 seeds at every corner | at most 1.0 LSB | 0.45 LSB | fast | five blocks extracted |
| DAC step | 6.33 to 7.73 mV | 6.37 mV | fast | five blocks extracted |
| DAC drift between refreshes at code 64 | under 1 LSB | 0.54 LSB | fast | five blocks extracted |
| noise_out's pole, with the follower's input | at least 2.9 MHz | 3.43 MHz | slow | source and follower extracted |
| comparator offset without mismatch | within 1 mV | 0.31 mV | fast | comparator extracted |
| comparator resolve time at 10 uV overdrive, at the last of the eight neighbours' inputs that the spin drives | at most 3.0 ns, the synapse's timed budget | 2.95 ns | slow | comparator extracted |
| comparator wiring on inp beyond the gates | at most 3 fF | 1.47 fF | | comparator extracted |
| comparator check, both clock phases and en low | 0 errors of 36 | 0 | every corner | five blocks extracted |
| bias current 10 us after a supply ramp, eight trims | 0.95 to 1.05 | 1.00 | every corner | schematic bias |
| DRC (KLayout and Magic) and LVS (netgen) of the five drawn blocks | clean, match | clean, match | | layout |
| synapse testbench against the model | 0 errors, at least 1000 codes | 0 errors, 45722 codes | | RTL |
| unknown output bits after reset (Icarus) | 0 | 0 | | RTL |
| setup and hold slack after routing, 5 % derate, spins at 10 + 3.0 ns | at least 0 ns | 0.35 ns setup, 0.10 ns hold | slow, fast | routed netlist |
| route violations | 0 | 0 | | routed netlist |

The comparator's mismatch spread over 20 seeds is 8.17 mV sigma, which misses its stretch figure of 6.4 mV. The comparator's new devices renumber the extraction, so each seed draws onto other devices: the same extracted netlist with its devices put back in their earlier order gives 5.65 mV over the same seeds (hand runs of the offset deck's 20 seed decks, not kept), the figure before this revision, and a sigma from 20 seeds has a standard error of about 16 %. The channel's own spread row, which gates, is 1.33 codes against 1.5. In every figure the spin drives eight neighbours' synapse inputs over an estimate of the array's wiring, about 470 fF at slow (`benches/spin_fanout.spice`; the datasheet's Spin load says how it was made). The model's trip code is 63.56, 62.66 and 64.40 at tt, slow and fast, against 63.94, 62.81 and 64.68 for the whole chain. K is 2.15e7, 1.55e7 and 2.98e7 per second, so the stretch figure of 1.5e7 is met at slow by 3.1 %. The sigmoid spans 8.3 to 9.5 codes from 16 % to 84 % of spins at 1.

### Before and after this revision

This revision loads the spin with the eight neighbours it drives and gives the comparator four tapered output inverters to drive them. The before figures are from the last clean CI run of the previous revision, the after figures from the run above. Rows not listed gave the same figure in both runs.

| row | before | after | why it moved |
|---|---|---|---|
| comparator resolve time at 10 uV, slow (ns) | 2.67 into 5 fF | 2.95 at the last of eight inputs (4.68 with the old inverters: `signoff sim` at slow on a2ca1dd, extracted) | the spin's load, and the driver that now carries it |
| its limit and the spins' input delay in the flow (ns) | 2.8, 10 + 2.8 | 3.0, 10 + 3.0 | moved together to the loaded figure |
| setup and hold slack after routing (ns) | 0.29, 0.13 | 0.35, 0.10 | the later spins, and a post-tree repair that keeps resizing (setup margin 1.0 instead of 0.2 ns); 636 cells instead of 618 |
| comparator area (um2) | 271 | 336 | the driver block |
| comparator offset without mismatch at tt (mV) | 0.24 | 0.22 | not separated; the stage and latch were not moved |
| comparator offset spread (mV, stretch 6.4) | 5.65 | 8.17 | a new sample of the same stage, as above |
| trip point spread (codes) | 1.36 | 1.33 | a new sample, for the same reason |
| model threshold at tt (LSB) | 0.24 | 0.37 | the model's trip code moved from 63.69 to 63.56 and the chain's stayed at 63.94; the model's move was not separated further |
| power at tt (mW) | 0.294 | 0.298 | the spin charges about 470 fF when it changes |
| vamp's move across a refresh, worst (LSB) | 0.020 | 0.023 | not separated |
| comparator slip caught by comparator_offset (mV at fast) | 4.11 | 11.77 | the planted bar runs on to the new left edge, past the driver |

### Before and after drawing

The schematic figures are from the last CI run before the noise path and the comparator were drawn, with only the DAC extracted and wire estimates on every other block. The drawn figures are from the last CI run of the previous revision, with all five blocks extracted and the first drawn amplifier. Both are tt / slow / fast.

| figure | schematic | drawn |
|---|---|---|
| buffer gain error (dB) | 0.30 / 0.20 / 0.48 | 0.32 / 0.27 / 0.39 |
| buffer phase margin (deg) | 67.6 / 64.2 / 77.0 | 75.8 / 72.8 / 82.1 |
| amplifier bandwidth (MHz) | 4.32 / 3.19 / 6.00 | 5.57 / 3.98 / 8.02 |
| amplifier phase margin, worst of settle low and high (deg) | 70.2 / 59.4 / 69.3 | 67.4 / 62.2 / 65.6 |
| amplifier gain margin, worst (dB) | 16.6 / 17.5 / 17.1 | 13.3 / 18.9 / 14.3 |
| THD (dB) | -83.0 / -83.0 / -96.3 | -79.8 / -80.5 / -79.1 |
| output noise (mV rms) | 33.3 / 32.5 / 32.9 | 29.8 / 27.3 / 31.5 |
| trip code | 64.06 / 63.06 / 64.94 | 64.06 / 62.94 / 64.69 |
| trip code spread, 20 seeds at tt (codes) | 1.07 | 1.11 |
| power at tt (mW) | 0.294 | 0.295 |
| DAC step (mV) | 6.45 / 6.50 / 6.39 | 6.43 / 6.48 / 6.36 |
| K (1/s) | 2.07e7 / 1.53e7 / 2.73e7 | 2.14e7 / 1.55e7 / 2.97e7 |

The drawn figures include three design changes made after layout, each recorded in `doc/design_notes.rst`: the noise sink at 1:36 instead of 1:60 (noise_out carried 17.7 fF extracted, and its pole fell to 2.26 MHz at slow), the first Miller capacitor at 190 fF instead of 215 fF (K at slow had fallen to 1.42e7), and the comparator re-placed for a faster decision (its 10 uV decision took 4.15 ns at slow). The amplifier's tail went from 20 to 25 uA once its netlist was written per finger, as drawn. The noise source's replica is 24 copies of the stack instead of 100, which keeps the extracted channel fast enough to simulate, so the residual noise with noise_en low is 10.4 to 12.1 mV rms instead of about 8 mV.

### Faults

| planted slip | caught by | figure with the slip |
|---|---|---|
| the follower's input pair drawn with its well on vdda, and its bulk on vdda in the netlist | buffer_gain | 1.93 dB at fast |
| the first Miller capacitor drawn 96 um wide instead of 9.6 um, in the layout and the netlist | decorrelation | 3.2e6 1/s at slow |
| the comparator's dinp bar drawn on to the cell's edge, dinn's not | comparator_offset | 11.77 mV at fast |
| one DAC unit without its top-plate via | LVS of the DAC | 15 MIM devices in the layout, 14 in the schematic |
| the code register giving the shift freeze priority over a refresh | synapse_bench | 120 errors |

### CI time

The configurations run side by side. The run above took 16.1 minutes on an 8-core AMD EPYC, and the sum of the configurations' run times was 113.6 CPU-minutes: 85.4 for the channel configuration, 18.0 for the comparator's, 9.2 for the DAC's and 0.9 for the other three together. An earlier clean run of 486336c, with the same figure in every row, took 17.4 minutes and 122.9 CPU-minutes on the same machine. The runs of the previous revision were on an 8-core Intel Xeon at 2.0 GHz (28.8 and 29.6 minutes, 167.2 and 200.9 CPU-minutes, against 436.3 CPU-minutes for the design review's run on a machine of that kind), so the two sums are not comparable. The comparator's configuration took 10.6 CPU-minutes in the second of those runs and 18.0 here on a machine that runs the channel configuration faster; its benches now switch the spin's 470 fF load, and where the time went was not separated. At 2 cores the sum stands for at least an hour of wall time on this machine, but CI has not been run on a 2-core machine.

The costs below, of the previous revision's changes to the benches, are from `signoff sim` runs of single benches with the five blocks extracted on the 2.0 GHz Xeon while it was shared, except where the table says otherwise.

| bench | what changed | cost of one run, before and after |
|---|---|---|
| `channel` | the 32 patterns and the sequence after one power-up, rst_n held 4 us instead of 10 us, 28.75 us of channel instead of 23.6 and 32.8 | 996 and 1315 s, now 1229 s, at tt on a nearly idle machine |
| `threshold` | the 0.05 ns step only through each decision and each falling dac_rst edge, one evaluation a code over codes 60 to 68 | about 300 s, now about 100 s |
| `dac` | steps of at most 0.5 ns instead of 0.2 ns | 35.4 s, now 22.9 s at fast |
| `amp_thd` | one 20 us transient with the drive aimed at 309 mVpp, instead of a release transient and two 20 us transients | about 46 us of channel, now 20 us |
| `release` | the edge 200 ns in and the run ending 1 us after it, at the same 0.05 ns step | 1.5 us of channel, now 1.2 us |

## Layouts

Each drawn block is a short klayout.db script in `layout/` that writes `build/layout/BLOCK.gds`. Its device sizes stand in one table at its top, beside the netlist's, and `layout/primitives.py` holds the contacts, vias, transistor fingers, MIM capacitors and poly resistors that every script uses. Each block has its own configuration of kind analog (`signoff/BLOCK.toml`), which runs DRC in KLayout and Magic, LVS in netgen, capacitance extraction and one row on the block alone.

| block | area (um²) | what the layout holds |
|---|---|---|
| dac | 12,732 | 5 by 10 MIM units of 12 um inside a dummy ring, jumpers between neighbours so every inner node carries nearly the same wiring, and a slice of inverter, driver and reset switch per bit |
| noise_source | 4,618 | each diode in its own n-well inside an n-well ring, the sink as one row of identical fingers in a substrate ring, the replica apart, and noise_out within a few micrometres (1.8 fF of routing) with its pin facing the follower |
| fvf_buffer | 1,089 | M1 and M1c in one n-well tied to out beside the in pin, M2 in 30 fingers at out, Cx and Rz at node x, and x and gate as separate pins that the level above joins |
| noise_amp | 49,943 | the input pair as a common-centroid quad with dummies, Rf and Rin as 17 identical res_high_po segments interleaved, Cin as 64 MIM units with the bottom plate on in, the Rin shunt's switch with its charge-cancelling dummies abutting and the Rf shunt's small dummy beside its switch, and drive and out as separate pins |
| comparator | 336 | the input pair as a cross-quad with dummy gates, the stage mirrored about its axis with the clock along it, the set and reset inputs right above the stage, q and qb labelled, the first two output inverters in the latch's rows and the last two as a driver block left of the stage, with the spin pin on metal 2 at the left edge |

![DAC layout](doc/dac_layout.png)
![Noise source layout](doc/noise_source_layout.png)
![Follower layout](doc/fvf_buffer_layout.png)
![Amplifier layout](doc/noise_amp_layout.png)
![Comparator layout](doc/comparator_layout.png)

## Using the channel

Ports, operating conditions, the configuration word, the sequencing and the use rules (the reset rule, settle and hold times, the spin before the first evaluation, and the trip point's calibration through the bias word) are in `doc/datasheet.rst`.

## Tools

The project needs the `signoff` command installed on the machine. It is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3 with NumPy, pytest, matplotlib (the datasheet's plots) and KLayout's Python module (the layout scripts); set-up puts pytest and matplotlib into a virtual environment under `build/` that also sees the system's KLayout module and NumPy, because the distribution's python3 refuses packages outside one, Magic and netgen (signoff's DRC, LVS and extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the synapse's flow), and the SKY130 PDK under `$PDK_ROOT`.

## Running

On a fresh machine, from the repository's root:

```
make channel    # set-up, then the whole channel at tt in eight groups side by side, printing every pattern's spin
make test       # set-up, then the unit tests and signoff run on every configuration, printing signoff/pending
```

`make channel` runs the 32 patterns as eight groups of four side by side, each from an operating point with the supplies up and the synapse in reset, and each group prints its spins as it ends. On a fresh clone with an empty HOME on the 8-core 2.0 GHz Xeon, set-up took 24 seconds and `make channel` 3.9 minutes after it, with 32 of 32 spins correct, against about 25 minutes before the previous revision. CI's `channel` bench keeps the supply ramp and runs every pattern and the sequence in one run.

`.ci/run` runs `make test` from a clean build. One bench at one corner runs with `signoff sim signoff/rudder.toml BENCH --corner tt`. Outside CI:

| target | what it does |
|---|---|
| `make layout` | draws every block into `build/layout/BLOCK.gds` |
| `make layout-png` | draws `doc/BLOCK_layout.png` from those GDS |
| `make noise-shares` | runs the noise bench's per-device shares on the schematics at every corner, since extraction renumbers devices |
| `make crossings` | runs each block's short bench at the crossings and writes `doc/crossings.rst` |
| `make threshold-halfstep` | runs the threshold bench at every corner with max_step at 0.05 ns and at 0.025 ns, every step limit of the deck scaling with it |
| `make datasheet` | runs `model`, `amp` and `dac` at every corner and draws the datasheet's plots into `doc/` |

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit per leaf block, and `channel.spice`, which joins them |
| layout | one klayout.db script per drawn block, the primitives they share, and the script that draws their pictures |
| rtl | the synapse in SystemVerilog |
| model | the real-number SystemVerilog model of the channel and of the synapse, its block decks, its command bench and the decorrelation fit |
| flow | the synapse's OpenROAD configuration, constraints and flow script |
| benches | ngspice testbenches, the channel testbenches' logic sides, the synapse's testbench and reset test, the INL, loop-margin and threshold scripts that run after their decks, and the crossings runner |
| tests | unit tests of those scripts and of the fit, and the planted faults in `tests/faults` |
| signoff | the channel configuration, one configuration per drawn block, the specification's locked limits and the pending list |
| doc | the datasheet with its plots and their generator, the design review table, the design notes and the crossings |
