.subckt leveldet in_p in_n out ib vdd vss

* BIAS
* every sink is a 0.25 uA unit of two w=1 l=20 devices in series, because the models end at
* l=20 and the tails set the output scale, so they need the area and the overdrive of l=40
XMb1a ib ib nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1b nb1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2a ib ib nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2b nb2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3a ib ib nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3b nb3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4a ib ib nb4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4b nb4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN STAGE 1
XMt1a s1 ib nt1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1b nt1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2a s1 ib nt2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2b nt2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3a s1 ib nt3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3b nt3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4a s1 ib nt4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4b nt4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5a s1 ib nt5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5b nt5 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6a s1 ib nt6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6b nt6 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7a s1 ib nt7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7b nt7 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8a s1 ib nt8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8b nt8 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1a g1_n in_p s1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMg1b g1_p in_n s1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 100 kOhm loads set a gain near 3 with the pole above 10 MHz, and the shared resistor drops
* the common mode to vdd - 0.6 V, which the rectifier and stage 2 need at ss_cold
XRl1a c1 g1_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XRl1b c1 g1_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XRc1 vdd c1 vss sky130_fd_pr__res_high_po w=0.35 l=250

* GAIN STAGE 2
XMu1a s2 ib nu1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1b nu1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2a s2 ib nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2b nu2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3a s2 ib nu3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3b nu3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4a s2 ib nu4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4b nu4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 560 kOhm loads give a gain near 6, about 15 for both stages at tt (10 to 24 over the corners)
XMg2a g2_n g1_p s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMg2b g2_p g1_n s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRl2a c2 g2_n vss sky130_fd_pr__res_high_po w=0.35 l=560
XRl2b c2 g2_p vss sky130_fd_pr__res_high_po w=0.35 l=560
XRc2 vdd c2 vss sky130_fd_pr__res_high_po w=0.35 l=300

* RECTIFIER ON STAGE 1
* unbalanced pairs, K = 8, cross-coupled; small sides summed on rs, large sides to vdd
XMlaa la ib nla vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlab nla ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlba lb ib nlb vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlbb nlb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl1 vdd g1_p la vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl2 rs g1_n la vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 vdd g1_n lb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl4 rs g1_p lb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RECTIFIER ON STAGE 2
XMhaa ha ib nha vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhab nha ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhba hb ib nhb vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhbb nhb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1 vdd g2_p ha vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMh2 rs g2_n ha vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3 vdd g2_n hb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMh4 rs g2_p hb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT MIRROR 1:2
* the source resistors cut the lvt mismatch; more drop leaves the rectifier no headroom at ss_cold
* rs is the first output pole, set by the mirror gates against the degenerated diode
XMd rs rs sd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRsd vdd sd vss sky130_fd_pr__res_high_po w=0.35 l=300
XMo1 dc rs so1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRso1 vdd so1 vss sky130_fd_pr__res_high_po w=0.35 l=300
XMo2 dc rs so2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRso2 vdd so2 vss sky130_fd_pr__res_high_po w=0.35 l=300

* OUTPUT LOAD
* the diode lifts dc by about the buffer's Vgs, so out keeps the 0.2 to 0.65 V window
* w=2 l=2 runs at eight times the buffer's current density, which makes up for its body effect
XRo dc nd vss sky130_fd_pr__res_high_po w=0.35 l=790
XMdl nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCo dc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* OUTPUT BUFFER
* the error amplifier's input pair is 5 pF; 1 uA of follower puts that pole near 800 kHz,
* where 790 kOhm alone would put it near 40 kHz, inside the loop
XMf vdd dc out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfs1a out ib nfs1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs1b nfs1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2a out ib nfs2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2b nfs2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs3a out ib nfs3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs3b nfs3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs4a out ib nfs4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs4b nfs4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
Cw_g1p g1_p vss 5f
Cw_g1n g1_n vss 5f
Cw_g2p g2_p vss 5f
Cw_g2n g2_n vss 5f
Cw_rs rs vss 10f
Cw_dc dc vss 5f
.ends
