* A two-device detector cell and a follower for the budget script's tests.
.subckt leveldet in_p in_n out ib vdd vss
XMg1a g1_n in_p s1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRo vdd out vss sky130_fd_pr__res_high_po w=0.35 l=1000
.ends
.subckt follower in out vb vdd vss
XMsf vss in out out sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
