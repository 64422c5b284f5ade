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

Every block is a hand-written transistor circuit, and the DAC core is drawn by a script and simulated from its extracted layout in every bench. The real-number model takes its parameters from block runs at each corner and agrees with the transistor chain's trip point within 0.4 LSB. The synapse has its own testbench against the model, a reset test and a run through the stock OpenROAD flow. Every row of the specification and of the project is met at tt, slow and fast, and `signoff run` ends SIGNOFF PASS on both configurations. The datasheet is `doc/datasheet.rst`, and the crossings of the specification's ranges are recorded in `doc/crossings.rst`. `signoff/pending`, which CI prints, holds one crossing that signoff cannot keep as a row.

## Results

All figures below are from one run of `.ci/run` on a clean clone (2026-12-21), which runs `signoff run signoff/rudder.toml` and `signoff run signoff/dac.toml`. Worst means the worst of tt, slow and fast. DAC figures are from its extracted layout (capacitance only), and the other blocks are schematics with estimated wire loads. signoff's own tables call every row of the channel configuration a schematic figure, but the DAC in those benches is the extracted one. The datasheet gives every corner.

| row | limit | worst | where | from |
|---|---|---|---|---|
| channel patterns correct (noise off, 12 LSB from threshold) | 32 of 32 | 32 | every corner | schematic, extracted DAC |
| channel sequence patterns correct (after reset, both noise_en edges and the first refresh) | 16 of 16 | 16 | every corner | schematic, extracted DAC |
| vamp's move across a refresh | under 1 LSB | 0.007 LSB | tt | schematic, extracted DAC |
| power at tt | at most 1.5 mW | 0.294 mW | tt | schematic, extracted DAC |
| buffer gain error, 100 kHz to 10 MHz | at most 1.0 dB | 0.48 dB | fast | schematic |
| buffer phase margin | at least 45 deg | 64.2 deg | slow | schematic |
| amplifier peak gain | 33 to 35 dB | 33.96 to 34.25 dB | fast, slow | schematic |
| amplifier bandwidth | at least 1.5 MHz | 3.19 MHz | slow | schematic |
| amplifier phase margin, settle low and high | at least 45 deg | 59.4 deg | slow | schematic |
| amplifier gain margin, settle low and high | at least 10 dB | 16.6 dB | tt | schematic |
| THD at 300 mVpp and 500 kHz | at most -40 dB (stretch -50) | -83.0 dB | tt | schematic |
| output swing in the THD bench | at least 300 mVpp | 303 mVpp | every corner | schematic |
| output noise, 10 kHz to 100 MHz (.noise estimate) | 10 to 40 mV rms | 32.5 to 33.3 mV | slow, tt | schematic |
| settle release, back within 1 LSB | at most 640 ns (the cmp_en hold) | 180 ns | slow | schematic |
| settle release at fast and 1.62 V (a crossing) | at most 640 ns | 307 ns | fast, 1.62 V | schematic |
| trip point after a refresh | code 62 to 66 | 63.06 to 64.94 | slow, fast | schematic, extracted DAC |
| trip point spread, 20 seeds | sigma at most 1.5 codes | 1.07 codes | tt | schematic, extracted DAC |
| model threshold against the chain's trip point | at most 1.0 LSB | 0.40 LSB | fast | model and schematic |
| decorrelation rate K | at least 6e6 1/s at slow (stretch 1.5e7) | 1.53e7 1/s | slow | model |
| DAC end-point INL, 20 seeds at every corner | at most 1.0 LSB | 0.32 LSB | fast | extracted |
| DAC step | 6.33 to 7.73 mV | 6.39 mV | fast | extracted |
| DAC drift between refreshes at code 64 | under 1 LSB | 0.10 LSB | tt | extracted |
| DAC DRC (KLayout and Magic) and LVS (netgen) | clean, match | clean, match | | layout |
| bias current 10 us after a supply ramp, eight trims | 0.95 to 1.05 | 1.00 | every corner | schematic |
| comparator check, both clock phases and en low | 0 errors of 36 | 0 | every corner | schematic |
| synapse testbench against the model | 0 errors, at least 1000 codes | 0 errors, 45722 codes | | RTL |
| unknown output bits after reset (Icarus) | 0 | 0 | | RTL |
| setup and hold slack after routing, 5 % derate | at least 0 ns | 1.07 ns setup, 0.10 ns hold | slow, fast | routed netlist |
| route violations | 0 | 0 | | routed netlist |

The model's trip code is 63.69, 62.78 and 64.54 at tt, slow and fast, against 64.06, 63.06 and 64.94 for the whole chain. K is 2.07e7, 1.53e7 and 2.73e7 per second, each with a statistical uncertainty near 2e5 per second from the record's length, so the stretch figure of 1.5e7 is met at slow by 2 %. The sigmoid spans about 10 codes from 16 % to 84 % of spins at 1. All four planted faults are caught:

| planted slip | caught by | figure with the slip |
|---|---|---|
| the follower's input devices with their bulk on vdda | buffer_gain | 2.07 dB at fast |
| the first Miller capacitor drawn 102 um wide instead of 10.2 um | decorrelation | 3.1e6 1/s at slow |
| one DAC unit without its top-plate via | LVS of the DAC | 15 MIM devices in the layout, 14 in the schematic |
| the code register giving the shift freeze priority over a refresh | synapse_bench | 120 errors |

The whole CI run took 27.9 minutes on 8 cores. With every core busy there, one run at one corner took 3.3 minutes for `model`, 5.7 minutes for `channel`, 7.4 minutes for `channel_sequence` and 1.6 minutes for `threshold`, and the synapse's flow took 7.4 minutes on two threads. The faults took 2.9 minutes after the rows, most of it the model at slow with the Miller slip.

## DAC layout

The DAC core is drawn by `layout/dac.py` as an array of 5 by 10 MIM units (12 um, about 300 fF) on a 14.4 um pitch. The 20 active units sit inside a ring of grounded dummies, with four more dummies inside the ring. Row k holds bit k beside the two units of the series capacitor above node k, and each ladder node is joined by short jumpers between neighbouring units, so every inner node carries nearly the same wiring (10.9 to 11.8 fF). Every unit's top plate is covered by its own metal 4, so the top-plate wiring is the same for each. A slice beside each row holds that bit's inverter, driver and reset switch. The reset switches sit in a p-well over deep n-well tied to vrefn, inside an n-well ring on vdd, and the drivers' nfets keep their bulk on vss. The cell is 12,732 um², and every port and the inner nodes node0 to node5 are labelled on metal in the top cell.

![DAC layout](doc/dac_layout.png)

## Using the channel

Ports, operating conditions, the configuration word, the sequencing and the use rules (the reset rule, settle and hold times, the spin before the first evaluation, and the trip point's calibration through the bias word) are in `doc/datasheet.rst`.

## Tools

The project needs the `signoff` command installed on the machine. It is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3 with NumPy, pytest, matplotlib (the datasheet's plots) and KLayout's Python module (the layout script), Magic and netgen (signoff's DRC, LVS and extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the synapse's flow), and the SKY130 PDK under `$PDK_ROOT`.

## Running

On a fresh machine, from the repository's root:

```
make channel    # set-up, then the whole channel at tt, printing every pattern's spin
make test       # set-up, then the unit tests and signoff run on every configuration, printing signoff/pending
```

`.ci/run` runs `make test` from a clean build. One bench at one corner runs with `signoff sim signoff/rudder.toml BENCH --corner tt`. Outside CI:

| target | what it does |
|---|---|
| `make layout` | draws the DAC into `build/layout/dac.gds` |
| `make layout-png` | draws `doc/dac_layout.png` from that GDS |
| `make crossings` | runs each block's short bench at the crossings and writes `doc/crossings.rst` |
| `make threshold-halfstep` | runs the threshold bench at tt with the evaluation step at 0.05 ns and at 0.025 ns |
| `make datasheet` | runs `model`, `amp` and `dac` at every corner and draws the datasheet's plots into `doc/` |

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit per leaf block, and `channel.spice`, which joins them |
| layout | the DAC's klayout.db script and the script that draws its picture |
| rtl | the synapse in SystemVerilog |
| model | the real-number SystemVerilog model of the channel and of the synapse, its block decks, its command bench and the decorrelation fit |
| flow | the synapse's OpenROAD configuration, constraints and flow script |
| benches | ngspice testbenches, the channel testbenches' logic sides, the synapse's testbench and reset test, the INL, loop-margin and threshold scripts that run after their decks, and the crossings runner |
| tests | unit tests of those scripts and of the fit, and the planted faults in `tests/faults` |
| signoff | the channel and DAC configurations, the specification's locked limits and the pending list |
| doc | the datasheet with its plots and their generator, the design review table, the design notes and the crossings |
