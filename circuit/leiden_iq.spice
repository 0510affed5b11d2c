.subckt leiden_iq in_p in_n i_p i_n q_p q_n ibias pd hold range vdd vss

* RC-CR NETWORK
Xrccr in_p in_n lp_p lp_n hp_p hp_n vctrl range vdd vss rccr

* OUTPUT FOLLOWERS
Xfip lp_p i_p ib_fip vdd vss follower
Xfin lp_n i_n ib_fin vdd vss follower
Xfqp hp_p q_p ib_fqp vdd vss follower
Xfqn hp_n q_n ib_fqn vdd vss follower

* LEVEL DETECTORS
* both detectors hang on one bias line, so their tails share one gate voltage
Xdeti i_p i_n det_i ib_det vdd vss leveldet
Xdetq q_p q_n det_q ib_det vdd vss leveldet

* INTEGRATOR
* a detector's output falls as its amplitude rises, and a larger Q amplitude means R is above
* 1/(wC), so det_i on the positive input raises vctrl
Xerr det_i det_q vint ib_err pd hold vdd vss erramp

* VCR GATE FILTER
* 500 kOhm and 1 pF with the VCR gates put a pole at 220 to 360 kHz over the corners. It sits
* outside the error amplifier's feedback and takes the detectors' 2f ripple down 4.5 to 7 times
* at 1.6 MHz and 13 to 21 times at 4.8 MHz.
XRf vint vctrl vss sky130_fd_pr__res_high_po w=0.35 l=500
XCf vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* BIAS
Xbias ibias pd vdd vss ib_fip ib_fin ib_fqp ib_fqn ib_err ib_det bias

* WIRE ESTIMATE
* The four wires from the drawn network to the followers carry equal estimates, because a load on
* hp that lp lacks becomes phase error.
Cw_lpp lp_p vss 10f
Cw_lpn lp_n vss 10f
Cw_hpp hp_p vss 10f
Cw_hpn hp_n vss 10f
Cw_vc vctrl vss 15f
Cw_deti det_i vss 10f
Cw_detq det_q vss 10f
Cw_vint vint vss 10f
.ends
