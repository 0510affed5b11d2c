.subckt follower in out vb vdd vss

* SOURCE FOLLOWER
* body on source removes the body effect, so gain stays near 1 and matches between I and Q
* 20/0.5 runs 5 uA near weak inversion for gm of about 100 uS, a pole near 15 MHz with 1 pF
XMsf vss in out out sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CURRENT SOURCE
* five 1 uA units on the bias block's shared reference diode (vb). lvt w=2 l=8 units run about
* 0.25 V of overdrive, where threshold mismatch is about 1.2% of the current, and leave the
* output headroom at ss_cold.
XMo1 out vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2 out vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo3 out vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 out vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo5 out vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATE
Cw_out out vss 5f
.ends
