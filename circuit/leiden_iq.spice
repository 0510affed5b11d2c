.subckt leiden_iq in_p in_n i_p i_n q_p q_n ibias pd hold range vdd vss

* RC-CR NETWORK
Xrccr in_p in_n lp_p lp_n hp_p hp_n vctrl range vdd vss rccr

* OUTPUT FOLLOWERS
Xfip lp_p i_p vbf vdd vss follower
Xfin lp_n i_n vbf vdd vss follower
Xfqp hp_p q_p vbf vdd vss follower
Xfqn hp_n q_n vbf vdd vss follower

* LEVEL DETECTORS
* both detectors hang on one bias line, so their tails share one gate voltage
Xdeti i_p i_n det_i ib_det vdd vss leveldet
Xdetq q_p q_n det_q ib_det vdd vss leveldet

* INTEGRATOR
* a detector's output falls as its amplitude rises, and a larger Q amplitude means R is above
* 1/(wC), so det_i on the positive input raises vint
Xerr det_i det_q vint ib_err ib_st pd hold vdd vss erramp

* TUNING MAP
* vint sets ln R: a rising vint raises the replica current and vctrl, and lowers R
Xmap vint vctrl ib_pre hold pd vdd vss tunemap

* BIAS
Xbias ibias pd vdd vss vbf ib_err ib_st ib_det ib_pre bias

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
Cw_vbf vbf vss 20f
.ends
