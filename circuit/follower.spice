.subckt follower in out ib vdd vss

* SOURCE FOLLOWER
* body on source removes the body effect, so gain stays near 1 and matches between I and Q
* 20/0.5 runs 5 uA near weak inversion for gm of about 100 uS, a pole near 15 MHz with 1 pF
XMsf vss in out out sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CURRENT SOURCE 1:5
* 2/2 units keep the diode near 0.2 V of overdrive at 1 uA, and headroom at ss_cold above 0.3 V
XMd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo1 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo3 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo5 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATE
Cw_out out vss 5f
.ends
