.subckt fvf_buffer vdda vss in out ibias_buf x gate

* BIAS MIRROR
xmref ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsink x ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=10 ; 10x, 50 uA

* FOLLOWER
* M1 and M1c share the gate and act as one composite device, M1 in triode under M1c.
* A single short pfet loses about 1 dB to its own output conductance, and a long one
* needs too much gate voltage for the input window.
xm1 stack in out out sky130_fd_pr__pfet_01v8 w=30 l=0.18 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=6 ; own well, tied to out
xm1c x in stack out sky130_fd_pr__pfet_01v8 w=45 l=0.18 ad=13.05 as=13.05 pd=90.58 ps=90.58 nf=9
xm2 out gate vdda vdda sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=30 ; wide for low Vov

* LOOP COMPENSATION
xcx zero vdda sky130_fd_pr__cap_mim_m3_1 w=21 l=21 ; 0.9 pF
xrz x zero vss sky130_fd_pr__res_high_po w=1 l=8.06 ; 3 kohm, zero near 60 MHz

.ends fvf_buffer
