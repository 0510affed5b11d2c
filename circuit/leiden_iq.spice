.subckt leiden_iq in_p in_n i_p i_n q_p q_n ibias pd hold range vdd vss

* RC-CR NETWORK
Xrccr in_p in_n lp_p lp_n hp_p hp_n vctrl range vdd vss rccr

* OUTPUT FOLLOWERS
Xfip lp_p i_p ib_fip vdd vss follower
Xfin lp_n i_n ib_fin vdd vss follower
Xfqp hp_p q_p ib_fqp vdd vss follower
Xfqn hp_n q_n ib_fqn vdd vss follower

* LEVEL DETECTORS
Xdeti i_p i_n det_i ib_deti vdd vss leveldet
Xdetq q_p q_n det_q ib_detq vdd vss leveldet

* INTEGRATOR
* a larger Q amplitude means R is above 1/(wC), so det_q on the positive input raises vctrl
Xerr det_q det_i vctrl ib_err pd hold vdd vss erramp

* BIAS
Xbias ibias pd vdd vss ib_fip ib_fin ib_fqp ib_fqn ib_err ib_deti ib_detq bias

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
.ends
