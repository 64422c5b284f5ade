.subckt midscale vrefp vrefn vss vcm_dac vcm_amp

* MIDSCALE DIVIDERS
* vcm_amp has a string of its own, so the charge that a ladder reset draws from vcm_dac
* never reaches the amplifier, which would pass it fifty times larger.
xrdac1 vrefp rdac1 vss sky130_fd_pr__res_high_po w=0.35 l=91.5
xrdac2 rdac1 vcm_dac vss sky130_fd_pr__res_high_po w=0.35 l=91.5
xrdac3 vcm_dac rdac3 vss sky130_fd_pr__res_high_po w=0.35 l=91.5
xrdac4 rdac3 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=91.5

* After a refresh the ladder sits 11 to 22 mV below midscale (slow to fast), mostly from the reset
* switches' gate overlap as dac_rst falls, and the comparator trips with vdac about 3 mV under vamp.
* vcm_amp sits 13 mV low to match, so the trip point stays within a code of 64 at every corner
* in the threshold bench. Raising vcm_dac instead would cost the switches overdrive that they lack
* at slow and cold.
xramp1 vrefp ramp1 vss sky130_fd_pr__res_high_po w=0.35 l=94.2
xramp2 ramp1 vcm_amp vss sky130_fd_pr__res_high_po w=0.35 l=94.2
xramp3 vcm_amp ramp3 vss sky130_fd_pr__res_high_po w=0.35 l=88.8
xramp4 ramp3 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=88.8

* DECOUPLING
xdecouple_dac vcm_dac vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xdecouple_amp vcm_amp vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

.ends midscale
