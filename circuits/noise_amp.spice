.subckt noise_amp vdda vss in vcm_amp settle out ibias_amp drive

* BIAS
xmb0 ibias_amp ibias_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 5 uA in
xmb1 pbias ibias_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmb2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* INPUT STAGE
xmtail tail ibias_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 25 uA
xm1a mirror sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; weak inversion for tail headroom
xm1b first vcm_amp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xm3a mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xm3b first mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* SECOND STAGE
* Non-inverting through the nfet mirror, so that the outer Miller loop is negative feedback
xm5 fold first vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xm6 fold fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm7 second fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm8 second pbias vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; 10 uA

* OUTPUT STAGE
xm9 drive second vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xm10 drive pbias vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; 30 uA

* NESTED MILLER COMPENSATION
xcm1 first drive sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 ; 190 fF, loop crossing near 3 MHz at tt
xcm2 second drive sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 100 fF

* INPUT COUPLING
xcin top in sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17 m=64 ; 64 pF in 64 units, bottom plate on the buffer side

* Rin and Rf are drawn from one res_high_po segment, four in parallel against thirteen in series, so
* the gain of 52 holds at every resistor corner and the peak sits near 34 dB.
xrin1 top sum vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrin2 top sum vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrin3 top sum vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrin4 top sum vss sky130_fd_pr__res_high_po w=0.35 l=95.55

* FEEDBACK
* Thirteen segments in series, each with its own substrate capacitance, so that Rf is simulated as distributed
xrf1 out f1 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf9 f8 f9 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf10 f9 f10 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf11 f10 f11 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf12 f11 f12 vss sky130_fd_pr__res_high_po w=0.35 l=95.55
xrf13 f12 sum vss sky130_fd_pr__res_high_po w=0.35 l=95.55

* SETTLE SWITCHES
* The shunts across Rf and Rin keep the 50:1 ratio, with each switch about the same share of its path at
* every corner, so the loop gain barely changes while Cin charges from the output. Charge that msi leaves
* on Cin reaches vamp fifty times larger and decays with Rin Cin, beyond the cmp_en hold, so the Rin path
* is about 2 kohm at tt with a 20 um switch rather than 0.5 kohm with 100 um.
xrsf out shunt_f vss sky130_fd_pr__res_high_po w=0.35 l=95.55 ; one Rf segment, 96 kohm
xmsf shunt_f settle sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; near rsf at slow, as msi is near rsi
xrsi sum shunt_i vss sky130_fd_pr__res_high_po w=1.41 l=6.78 ; 1.84 kohm
xmsi shunt_i settle top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; odd, so both ends abut a dummy

* CHARGE CANCELLATION
* Dummies switched in antiphase take back the channel charge of the switches on each side. The inverter
* trips high, so the dummies turn on while the main switches turn off rather than a nanosecond later.
xminvp settle_b settle vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xminvn settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmdummy_top top settle_b top vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; longer for the share of channel charge that reaches Cin at fast
xmdummy_shunt shunt_i settle_b shunt_i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 8 of 20 um, as one finger left lobes near 100 mV
xmdummy_sum sum settle_b sum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; half of msf

.ends noise_amp
