.subckt chop i_p i_n q_p q_n da_p da_n db_p db_n rect_a rect_b load_i load_q ph0 ph1 ph2 ph3 vdd vss

* INPUT COUPLING
* The followers' own offsets reach the outputs as a few mV of DC between i_p and i_n, which the
* detectors would rectify with the signal and which chopping cannot remove, because it travels
* with its channel. 1 pF and 1 MOhm put the corner near 130 kHz, and every channel has the same.
XCac_i_p i_p ac_i_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCac_i_n i_n ac_i_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCac_q_p q_p ac_q_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCac_q_n q_n ac_q_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMMON-MODE TAP
* ten equal 100 um segments a resistor; cm is the mean of the four outputs and carries no signal
XRt_i_p_1 i_p nt_i_p__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_2 nt_i_p__1 nt_i_p__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_3 nt_i_p__2 nt_i_p__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_4 nt_i_p__3 nt_i_p__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_5 nt_i_p__4 nt_i_p__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_6 nt_i_p__5 nt_i_p__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_7 nt_i_p__6 nt_i_p__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_8 nt_i_p__7 nt_i_p__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_9 nt_i_p__8 nt_i_p__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_p_10 nt_i_p__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_1 i_n nt_i_n__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_2 nt_i_n__1 nt_i_n__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_3 nt_i_n__2 nt_i_n__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_4 nt_i_n__3 nt_i_n__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_5 nt_i_n__4 nt_i_n__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_6 nt_i_n__5 nt_i_n__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_7 nt_i_n__6 nt_i_n__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_8 nt_i_n__7 nt_i_n__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_9 nt_i_n__8 nt_i_n__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_i_n_10 nt_i_n__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_1 q_p nt_q_p__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_2 nt_q_p__1 nt_q_p__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_3 nt_q_p__2 nt_q_p__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_4 nt_q_p__3 nt_q_p__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_5 nt_q_p__4 nt_q_p__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_6 nt_q_p__5 nt_q_p__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_7 nt_q_p__6 nt_q_p__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_8 nt_q_p__7 nt_q_p__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_9 nt_q_p__8 nt_q_p__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_p_10 nt_q_p__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_1 q_n nt_q_n__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_2 nt_q_n__1 nt_q_n__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_3 nt_q_n__2 nt_q_n__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_4 nt_q_n__3 nt_q_n__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_5 nt_q_n__4 nt_q_n__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_6 nt_q_n__5 nt_q_n__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_7 nt_q_n__6 nt_q_n__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_8 nt_q_n__7 nt_q_n__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_9 nt_q_n__8 nt_q_n__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRt_q_n_10 nt_q_n__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100

* INPUT BIAS
XRb_i_p_1 ac_i_p nb_i_p__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_2 nb_i_p__1 nb_i_p__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_3 nb_i_p__2 nb_i_p__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_4 nb_i_p__3 nb_i_p__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_5 nb_i_p__4 nb_i_p__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_6 nb_i_p__5 nb_i_p__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_7 nb_i_p__6 nb_i_p__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_8 nb_i_p__7 nb_i_p__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_9 nb_i_p__8 nb_i_p__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_p_10 nb_i_p__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_1 ac_i_n nb_i_n__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_2 nb_i_n__1 nb_i_n__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_3 nb_i_n__2 nb_i_n__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_4 nb_i_n__3 nb_i_n__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_5 nb_i_n__4 nb_i_n__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_6 nb_i_n__5 nb_i_n__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_7 nb_i_n__6 nb_i_n__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_8 nb_i_n__7 nb_i_n__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_9 nb_i_n__8 nb_i_n__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_i_n_10 nb_i_n__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_1 ac_q_p nb_q_p__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_2 nb_q_p__1 nb_q_p__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_3 nb_q_p__2 nb_q_p__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_4 nb_q_p__3 nb_q_p__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_5 nb_q_p__4 nb_q_p__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_6 nb_q_p__5 nb_q_p__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_7 nb_q_p__6 nb_q_p__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_8 nb_q_p__7 nb_q_p__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_9 nb_q_p__8 nb_q_p__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_p_10 nb_q_p__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_1 ac_q_n nb_q_n__1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_2 nb_q_n__1 nb_q_n__2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_3 nb_q_n__2 nb_q_n__3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_4 nb_q_n__3 nb_q_n__4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_5 nb_q_n__4 nb_q_n__5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_6 nb_q_n__5 nb_q_n__6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_7 nb_q_n__6 nb_q_n__7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_8 nb_q_n__7 nb_q_n__8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_9 nb_q_n__8 nb_q_n__9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb_q_n_10 nb_q_n__9 cm vss sky130_fd_pr__res_high_po w=0.35 l=100

* PHASE INVERSES
XMi0p ph0b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0n ph0b ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi3p ph3b ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3n ph3b ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DETECTOR INPUTS
* Detector a sees I, Q, -I, -Q in phases 0 to 3 and detector b sees Q, -I, -Q, I, so each
* detector's input advances by 90 degrees at every edge. The settling after an edge is then alike
* for both loads and cancels; exchanging I and Q alone left one load the +90 degree steps and the
* other the -90 degree steps. lvt gates, because the inputs sit near 0.95 V at ss_cold.
XSa0pn ac_i_p ph0 da_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa0pp ac_i_p ph0b da_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa0nn ac_i_n ph0 da_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa0np ac_i_n ph0b da_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa1pn ac_q_p ph1 da_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa1pp ac_q_p ph1b da_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa1nn ac_q_n ph1 da_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa1np ac_q_n ph1b da_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa2pn ac_i_n ph2 da_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa2pp ac_i_n ph2b da_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa2nn ac_i_p ph2 da_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa2np ac_i_p ph2b da_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa3pn ac_q_n ph3 da_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa3pp ac_q_n ph3b da_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa3nn ac_q_p ph3 da_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa3np ac_q_p ph3b da_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0pn ac_q_p ph0 db_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0pp ac_q_p ph0b db_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0nn ac_q_n ph0 db_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0np ac_q_n ph0b db_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1pn ac_i_n ph1 db_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1pp ac_i_n ph1b db_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1nn ac_i_p ph1 db_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1np ac_i_p ph1b db_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2pn ac_q_n ph2 db_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2pp ac_q_n ph2b db_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2nn ac_q_p ph2 db_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2np ac_q_p ph2b db_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb3pn ac_i_p ph3 db_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb3pp ac_i_p ph3b db_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb3nn ac_i_n ph3 db_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb3np ac_i_n ph3b db_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RECTIFIER CURRENTS
* each load takes the current of whichever detector sees its channel, which demodulates ahead of
* the detectors' output poles; rect sits at vdd - 0.5 V or above, where pMOS switches alone conduct
XMra0 rect_a ph0b load_i vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMra1 rect_a ph1b load_q vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMra2 rect_a ph2b load_i vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMra3 rect_a ph3b load_q vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb0 rect_b ph0b load_q vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb1 rect_b ph1b load_i vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb2 rect_b ph2b load_q vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb3 rect_b ph3b load_i vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
Cw_da_p da_p vss 10f
Cw_da_n da_n vss 10f
Cw_db_p db_p vss 10f
Cw_db_n db_n vss 10f
Cw_ph0b ph0b vss 10f
Cw_ph1b ph1b vss 10f
Cw_ph2b ph2b vss 10f
Cw_ph3b ph3b vss 10f
.ends
