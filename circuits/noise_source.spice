.subckt noise_source vdda vss noise_en ibias_noise noise_out

* DIODE STACK
* Short pfet diodes in weak inversion, each in its own well. L = 0.25 puts
* 2 V_SG between the sink's headroom at slow and the buffer's window top at fast.
xmtop middle middle vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmbottom noise_out noise_out middle middle sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; narrow for node capacitance

* SINK MIRROR
* 12 parallel fingers in and 3 in series out give 1:36 at equal current density
xmsinkin ibias_noise ibias_noise vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=30.96 ps=30.96 nf=12
xmsink1 noise_out ibias_noise sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmsink2 sink1 ibias_noise sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmsink3 sink2 ibias_noise vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* REPLICA STACK
* 24 copies of every stack device, so the same DC at 24 times the current
xmreptop repmiddle repmiddle vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=0.25 ad=55.68 as=55.68 pd=397.92 ps=397.92 nf=24
xmrepbottom replica replica repmiddle repmiddle sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=205.92 ps=205.92 nf=24
xmrepsink1 replica ibias_noise repsink1 vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=61.92 ps=61.92 nf=24
xmrepsink2 repsink1 ibias_noise repsink2 vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=61.92 ps=61.92 nf=24
xmrepsink3 repsink2 ibias_noise vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=61.92 ps=61.92 nf=24

* ENABLE
* The replica stays biased while disconnected, so enabling the noise causes no start-up transient.
xmenp noise_en_b noise_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmenn noise_en_b noise_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmtie noise_out noise_en_b replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends noise_source
