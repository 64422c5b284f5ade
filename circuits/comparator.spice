.subckt comparator vdd vss clk en inp inn spin

* CLOCK AND ENABLE
* The StrongARM stage clocks whatever en does, so the gate charge that it puts on vdac is the same
* when a ladder reset captures the node as when the spin is read. en gates only the set-reset latch.
* It must change while clk is high and outa and outb are precharged, or the latch can take a stale
* or half-resolved decision. The synapse switches it from the rising edge.
xenbp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xenbn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xevalp eval clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xevaln eval clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* STRONGARM LATCH
xtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.35 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 nf=1  ; short for current at the 0.8 V common mode, 1 um2 of gate for offset
xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.35 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 nf=1
xcrossna outa outb dinp vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
xcrossnb outb outa dinn vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
xcrosspa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcrosspb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* PRECHARGE
xprea outa eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xpreb outb eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xpreinp dinp eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xpreinn dinn eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* SET-RESET LATCH
* The NAND latch takes the precharged-high outputs directly: both high is its hold state,
* so the spin survives every precharge. outa and outb drive the device next to the rail in
* each stack, where their load does not depend on the stored state. With en low the en_b
* devices hold each set and reset input at its inactive level, and the latch is a pair of
* inverters. The series pfets are twice as wide to keep the pull-up of a single device.
xsetp1 setp outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsetp2 q en_b setp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsetp3 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsetn1 q qb setmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsetn2 setmid outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsetn3 setmid en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xresetp1 resetp outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xresetp2 qb en_b resetp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xresetp3 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xresetn1 qb q resetmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xresetn2 resetmid outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xresetn3 resetmid en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* OUTPUT INVERTERS
* Four inverters taper from q to the spin, which drives the spins inputs of eight neighbouring synapses
* over about 470 fF of array wiring and inputs. Each stage is 3 to 7 times the gate of the one before; wider stages
* gain under 20 ps at slow, and a fifth stage loses 60 ps. The pfets lead, because a falling spin waits
* for q to fall, the latch's second transition, so the chain's pull-ups carry that path. The last two are
* the driver block.
xbufp1 drive1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xbufn1 drive1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbufp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xbufn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbufp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=1  ; 2 fingers of 4 um
xbufn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 nf=1  ; 2 fingers of 1.68 um
xbufp4 spin drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=3.48 as=4.64 pd=25.74 ps=34.32 nf=1  ; 6 fingers of 4 um
xbufn4 spin drive3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=2.175 as=2.9 pd=17.61 ps=23.48 nf=1  ; 6 fingers of 2.5 um

.ends comparator
