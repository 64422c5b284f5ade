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

Every block is a hand-written transistor circuit, and the DAC core is drawn by a script and simulated from its extracted layout in every bench. Every transistor row of the specification and every row of the project is met at tt, slow and fast, and the crossings of the specification's ranges are recorded in `doc/crossings.rst`. The real-number model, the synapse's own testbench, reset test and OpenROAD flow, the model and logic faults and the datasheet are not built yet. They stand in `signoff/pending`, which CI prints, together with one crossing that signoff cannot keep as a row.

## Results

All figures below are from one run of `.ci/run` on a clean clone (2026-12-21), which runs `signoff run signoff/rudder.toml` and `signoff run signoff/dac.toml`. Worst means the worst of tt, slow and fast. DAC figures are from its extracted layout (capacitance only), and the other blocks are schematics with estimated wire loads.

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
| DAC end-point INL, 20 seeds at every corner, in both configurations | at most 1.0 LSB | 0.33 LSB | fast | extracted |
| DAC step | 6.33 to 7.73 mV | 6.39 mV | fast | extracted |
| DAC drift between refreshes at code 64 | under 1 LSB | 0.10 LSB | tt | extracted |
| DAC DRC (KLayout and Magic) and LVS (netgen) | clean, match | clean, match | | layout |
| bias current 10 us after a supply ramp, eight trims | 0.95 to 1.05 | 1.00 | every corner | schematic |
| comparator check, both clock phases and en low | 0 errors of 36 | 0 | every corner | schematic |
| model threshold, decorrelation rate, synapse logic rows | see the specification | not measured | pending | |

The trip point is 64.06, 63.06 and 64.94 at tt, slow and fast, and the DAC step 6.45, 6.50 and 6.39 mV. The settle release leaves a lobe of +168, +216 and +38 mV on vamp at tt, slow and fast, always upwards, so it pushes the decision towards 0. Both planted faults are caught: the follower's bulk on vdda fails buffer_gain at every corner (2.07 dB at fast), and the missing top-plate via of one DAC unit fails LVS.

The whole CI run took 25.7 minutes on 8 cores, and 29.3 minutes in a later clean run in which only documents and a target outside CI had changed. About a third of it is the DAC's 20-seed INL at three corners, which each configuration runs. With every core busy there, one run at one corner took 4.6 to 4.8 minutes for `channel`, 8.0 to 8.5 minutes for `channel_sequence`, 4.1 to 4.5 minutes for `dac_hold`, 1.3 to 1.8 minutes for `threshold`, 0.8 to 0.9 minutes for `release` and 0.7 to 1.2 minutes for `dac`. With three other runs on the machine, `signoff sim signoff/rudder.toml BENCH --corner tt` took 5.3 minutes for `channel` and 7.2 minutes for `channel_sequence`. Run times on this machine vary by up to a factor of 1.5 with load.

## DAC layout

The DAC core is drawn by `layout/dac.py` as an array of 5 by 10 MIM units (12 um, about 300 fF) on a 14.4 um pitch. The 20 active units sit inside a ring of grounded dummies, with four more dummies inside the ring. Row k holds bit k beside the two units of the series capacitor above node k, and each ladder node is joined by short jumpers between neighbouring units, so every inner node carries nearly the same wiring (10.9 to 11.8 fF). Every unit's top plate is covered by its own metal 4, so the top-plate wiring is the same for each. A slice beside each row holds that bit's inverter, driver and reset switch. The reset switches sit in a p-well over deep n-well tied to vrefn, inside an n-well ring on vdd, and the drivers' nfets keep their bulk on vss. The cell is 12,732 um², and every port and the inner nodes node0 to node5 are labelled on metal in the top cell.

![DAC layout](doc/dac_layout.png)

## Channel ports

| port | direction | meaning |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V: bias, noise source, buffer, amplifier |
| vdd | supply | logic supply at the same voltage: comparator, DAC drivers and switches, synapse |
| vss | ground | |
| vrefp, vrefn | reference | 1.25 V and 0.35 V, the DAC span and midscale |
| trim6 .. trim0 | input | one-hot bias trim, all low for the nominal 5 uA |
| noise_en | input | noise source on; low ties the source to its replica |
| clk | input | 50 MHz; the comparator evaluates while clk is low |
| cmp_en | input | comparator enable, from the synapse |
| settle | input | amplifier settle shunts, from the synapse |
| code6 .. code0 | input | DAC code, from the synapse |
| dac_rst | input | ladder reset to vcm_dac, from the synapse |
| spin | output | the neuron's spin |

The synapse (`rtl/synapse.sv`) holds a 19-bit configuration chain (weights, two's complement bias, coupling), forms code = 64 + bias + coupling x the sum of agreements with saturation to 0..127, and sequences the analog blocks. The code stands at 64 from one cycle before every dac_rst pulse until one cycle after it, the ladder is refreshed every 1024 cycles, and settle is raised for 128 cycles after reset and after each noise_en edge. cmp_en is low through settle and every refresh, and for 32 more cycles (640 ns) after settle falls, while the amplifier recovers from the settle switches' charge.

## Use rules

- rst_n must stay low for at least 10 us after vdda, vdd and the references are valid, so that the bias has started before settle charges Cin. The channel testbench starts from 0 V with this minimum at every corner.
- noise_en must be low while the supplies come up. The synapse holds it low through reset.
- The trim is one-hot. With several bits set, the highest bit sets the current.
- The bias starts only from a supply ramp (from 2 us to 1 ms ramps were run at slow and fast). A loop that collapses while the supply is up stays off until the supply is cycled.
- The spin holds the latch's last state whenever cmp_en is low. Through reset, settle and the hold after it, that is the latch's power-up state (1 at tt and slow and 0 at fast in the channel runs), so neighbours must not read the spin before the first evaluation with cmp_en high. After a noise_en edge or a refresh it holds the last decision.
- cmp_en must change while clk is high, when the comparator is in precharge. The synapse's registered cmp_en does so.
- The trip point lies within about 1 code of 64 at every corner, with a spread of about 1.1 codes (one sigma) from mismatch. Each channel's offset can be calibrated through its synapse's bias word.

## Tools

The project needs the `signoff` command installed on the machine. It is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3 with pytest and KLayout's Python module (the layout script), Magic and netgen (signoff's DRC, LVS and extraction), and the SKY130 PDK under `$PDK_ROOT`.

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

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit per leaf block, and `channel.spice`, which joins them |
| layout | the DAC's klayout.db script and the script that draws its picture |
| rtl | the synapse in SystemVerilog |
| benches | ngspice testbenches, the channel testbenches' logic sides, the INL, loop-margin and threshold scripts that run after their decks, and the crossings runner |
| tests | unit tests of those scripts, and the planted faults in `tests/faults` |
| signoff | the channel and DAC configurations, the specification's locked limits and the pending list |
| doc | the design review table, the design notes, the crossings and the DAC layout picture |
