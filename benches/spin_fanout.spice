* SPIN FAN-OUT: THE EIGHT KING'S-MOVE NEIGHBOURS OF A CHANNEL IN THE ARRAY
* In the array each spin drives the spins input of eight neighbouring synapses. Each neighbour presents
* what the routed synapse puts on that input (flow/synapse.sh): the input buffer that the flow chose
* and the routed wire from the pin to it, as its final netlist and SPEF give them.
*
* Wire estimate. The channel's five drawn blocks take 68,720 um2 (their GDS boxes) and the synapse's
* routed core 12,112 um2, so channels tile at a pitch of sqrt(80,830 um2) = 284 um. The shortest
* rectilinear tree through the centre and its eight neighbours on that grid is 8 pitches long: a
* trunk of 2 pitches and three branches of 2 pitches across it. It is taken with the three branches
* on metal 3 and the trunk on metal 2, the heavier of its two orientations, at the flow's own layer
* RC (met3 0.215 fF/um and 0.157 ohm/um, met2 0.136 fF/um and 0.893 ohm/um): 444 fF in all. Each
* one-pitch segment is one pi section.
*
*   nw --- n --- ne      branches on metal 3, trunk (n, centre, s) on metal 2
*          |
*   w --- spin --- e
*          |
*   sw --- s --- se      far = sw
*
* A neighbour takes this spin on the input named for the direction back to this channel: n on its
* spins[4] (S), ne on [5], e on [6], se on [7], s on [0] (N), sw on [1], w on [2], nw on [3]. The flow
* buffers spins[0] and spins[1] with buf_6 and the others with buf_2, so the south trunk carries the
* most and sw, at the end of it with a buf_6, is the last to arrive. far is sw's input and far_out its
* buffer's output.

.subckt spin_fanout spin far far_out vdd vss
.param pitch=284
.param c_branch={pitch*0.215e-15} r_branch={pitch*0.157}
.param c_trunk={pitch*0.136e-15} r_trunk={pitch*0.893}

* TRUNK, METAL 2
rtn spin n {r_trunk}
ctn1 spin vss {c_trunk/2}
ctn2 n vss {c_trunk/2}
rts spin s {r_trunk}
cts1 spin vss {c_trunk/2}
cts2 s vss {c_trunk/2}

* BRANCHES, METAL 3
rbw spin w {r_branch}
cbw1 spin vss {c_branch/2}
cbw2 w vss {c_branch/2}
rbe spin e {r_branch}
cbe1 spin vss {c_branch/2}
cbe2 e vss {c_branch/2}
rbnw n nw {r_branch}
cbnw1 n vss {c_branch/2}
cbnw2 nw vss {c_branch/2}
rbne n ne {r_branch}
cbne1 n vss {c_branch/2}
cbne2 ne vss {c_branch/2}
rbsw s far {r_branch}
cbsw1 s vss {c_branch/2}
cbsw2 far vss {c_branch/2}
rbse s se {r_branch}
cbse1 s vss {c_branch/2}
cbse2 se vss {c_branch/2}

* NEIGHBOURS' INPUTS
* Each: the routed pin wire (total capacitance of the spins net in the SPEF) and the input buffer.
cpin_n n vss 1.058f
xn n vss vss vdd vdd n_out sky130_fd_sc_hd__buf_2
cpin_ne ne vss 0.589f
xne ne vss vss vdd vdd ne_out sky130_fd_sc_hd__buf_2
cpin_e e vss 0.643f
xe e vss vss vdd vdd e_out sky130_fd_sc_hd__buf_2
cpin_se se vss 0.711f
xse se vss vss vdd vdd se_out sky130_fd_sc_hd__buf_2
cpin_s s vss 2.006f
xs s vss vss vdd vdd s_out sky130_fd_sc_hd__buf_6
cpin_sw far vss 0.672f
xsw far vss vss vdd vdd far_out sky130_fd_sc_hd__buf_6
cpin_w w vss 1.006f
xw w vss vss vdd vdd w_out sky130_fd_sc_hd__buf_2
cpin_nw nw vss 0.900f
xnw nw vss vss vdd vdd nw_out sky130_fd_sc_hd__buf_2
.ends spin_fanout
