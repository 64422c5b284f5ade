* SPIN FAN-OUT: THE EIGHT KING'S-MOVE NEIGHBOURS OF A CHANNEL IN THE ARRAY
* In the array each spin drives the spins input of eight neighbouring synapses. The routed synapse
* puts a sky130_fd_sc_hd__buf_2 on each input, so each neighbour presents one buf_2 input.
*
* Wire estimate. The channel's five drawn blocks take 68,650 um2 (their GDS boxes) and the synapse's
* routed core 12,112 um2, so channels tile at a pitch of sqrt(80,760 um2) = 284 um. The shortest
* rectilinear tree through the centre and its eight neighbours on that grid is 8 pitches long: a
* trunk of 2 pitches and three branches of 2 pitches across it. It is taken with the three branches
* on metal 3 and the trunk on metal 2, the heavier of its two orientations, at the flow's own layer
* RC (met3 0.215 fF/um and 0.157 ohm/um, met2 0.136 fF/um and 0.893 ohm/um): 444 fF in all. Each
* one-pitch segment is one pi section. far is the corner neighbour's input, the last to arrive, and
* far_out its buffer's output.
*
*   nw --- n --- ne      branches on metal 3, trunk (n, centre, s) on metal 2
*          |
*   w --- spin --- e
*          |
*   sw --- s --- se = far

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
rbsw s sw {r_branch}
cbsw1 s vss {c_branch/2}
cbsw2 sw vss {c_branch/2}
rbse s far {r_branch}
cbse1 s vss {c_branch/2}
cbse2 far vss {c_branch/2}

* NEIGHBOURS' INPUT BUFFERS
xnw nw vss vss vdd vdd nw_out sky130_fd_sc_hd__buf_2
xn n vss vss vdd vdd n_out sky130_fd_sc_hd__buf_2
xne ne vss vss vdd vdd ne_out sky130_fd_sc_hd__buf_2
xw w vss vss vdd vdd w_out sky130_fd_sc_hd__buf_2
xe e vss vss vdd vdd e_out sky130_fd_sc_hd__buf_2
xsw sw vss vss vdd vdd sw_out sky130_fd_sc_hd__buf_2
xs s vss vss vdd vdd s_out sky130_fd_sc_hd__buf_2
xse far vss vss vdd vdd far_out sky130_fd_sc_hd__buf_2
.ends spin_fanout
