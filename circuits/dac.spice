.subckt dac vdd vss vrefp vrefn code6 code5 code4 code3 code2 code1 code0 dac_rst out vcm_dac

* BIT INVERTERS
xinvp6 codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn6 codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* BOTTOM PLATE DRIVERS
* Each driver inverts the inverted bit, so a set bit puts its plate at vrefp and a larger code raises out.
* Four times the first cut's width, for the larger units.
xdrvp6 plate6 codeb6 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn6 plate6 codeb6 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xdrvp5 plate5 codeb5 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn5 plate5 codeb5 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xdrvp4 plate4 codeb4 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn4 plate4 codeb4 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xdrvp3 plate3 codeb3 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn3 plate3 codeb3 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xdrvp2 plate2 codeb2 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn2 plate2 codeb2 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xdrvp1 plate1 codeb1 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn1 plate1 codeb1 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xdrvp0 plate0 codeb0 vrefp vrefp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xdrvn0 plate0 codeb0 vrefn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* LADDER
* Units of 12 x 12 um (300 fF) keep the comparator, reset switch and wiring on out to a few percent
* of the step. Bit capacitors are a unit less the inner-node parasitic Cp, so the series capacitors
* and the termination stay whole units. Cp is about 19 fF on the extracted layout: the series
* capacitors' bottom plates, the jumpers, and the reset switch's junction and overlap. MIM corners
* move the compensation while Cp stays, so the bit capacitors are centred between slow and fast.
* layout/dac.py draws the same sizes, and its extraction supplies the wiring.
xbit6 out plate6 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xbit5 node5 plate5 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xbit4 node4 plate4 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xbit3 node3 plate3 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xbit2 node2 plate2 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xbit1 node1 plate1 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xbit0 node0 plate0 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xseries5a out node5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries5b out node5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries4a node5 node4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries4b node5 node4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries3a node4 node3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries3b node4 node3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries2a node3 node2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries2b node3 node2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries1a node2 node1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries1b node2 node1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries0a node1 node0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xseries0b node1 node0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xterm node0 vrefn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* RESET SWITCHES
* The switches sit in a p-well of their own (deep n-well) tied to vrefn, the lowest level a ladder
* node reaches. With the bulk at vss the body effect leaves them subthreshold at slow and cold, and
* with the bulk at vcm_dac the junctions of nodes below midscale leak nanoamps at fast. W = 10 for the
* ladder of 300 fF units and the synapse's 40 ns pulse (benches/dac.sp, reset_error_mv).
xreset6 out dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xreset5 node5 dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xreset4 node4 dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xreset3 node3 dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xreset2 node2 dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xreset1 node1 dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xreset0 node0 dac_rst vcm_dac vrefn sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

.ends dac
