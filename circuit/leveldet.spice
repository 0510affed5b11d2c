.subckt leveldet in_p in_n rect load out ib vdd vss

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
* each side of the pair is two w=2 fingers, drawn ABBA
XMg1a1 g1_n in_p s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1a2 g1_n in_p s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1b1 g1_p in_n s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1b2 g1_p in_n s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 kOhm loads set a gain near 3 with the pole above 10 MHz, and the shared resistor drops
* the common mode to vdd - 0.6 V, which the rectifier and stage 2 need at ss_cold
XRl1a c1 g1_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XRl1b c1 g1_p vss sky130_fd_pr__res_high_po w=0.35 l=100
* 250 um in two straight 125 um segments
XRc1a vdd nc1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRc1b nc1 c1 vss sky130_fd_pr__res_high_po w=0.35 l=125

* GAIN STAGE 2
* Eight units and 280 kOhm loads settle the stage within about 30 ns of a chopper edge, where
* four units and 560 kOhm left 40% of the previous channel in the next phase.
XMu1a s2 ib nu1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1b nu1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2a s2 ib nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2b nu2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3a s2 ib nu3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3b nu3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4a s2 ib nu4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4b nu4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu5a s2 ib nu5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu5b nu5 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu6a s2 ib nu6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu6b nu6 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu7a s2 ib nu7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu7b nu7 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu8a s2 ib nu8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu8b nu8 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain near 6, about 15 for both stages at tt (10 to 24 over the corners); two w=4 fingers a
* side, drawn ABBA
XMg2a1 g2_n g1_p s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2a2 g2_n g1_p s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2b1 g2_p g1_n s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2b2 g2_p g1_n s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl2a1 c2 nl2a vss sky130_fd_pr__res_high_po w=0.35 l=140
XRl2a2 nl2a g2_n vss sky130_fd_pr__res_high_po w=0.35 l=140
XRl2b1 c2 nl2b vss sky130_fd_pr__res_high_po w=0.35 l=140
XRl2b2 nl2b g2_p vss sky130_fd_pr__res_high_po w=0.35 l=140
XRc2 vdd c2 vss sky130_fd_pr__res_high_po w=0.35 l=150

* RECTIFIER ON STAGE 1
* unbalanced pairs, K = 8, cross-coupled; small sides summed on rect, large sides to vdd
XMlaa la ib nla vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlab nla ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlba lb ib nlb vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlbb nlb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl1 vdd g1_p la vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl2 rect g1_n la vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 vdd g1_n lb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl4 rect g1_p lb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RECTIFIER ON STAGE 2
XMhaa ha ib nha vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhab nha ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhba hb ib nhb vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhbb nhb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1 vdd g2_p ha vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMh2 rect g2_n ha vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3 vdd g2_n hb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMh4 rect g2_p hb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LOAD
* The rectified current reaches the load through the chopper, which exchanges it between the two
* detectors in step with their inputs. The load is referred to vdd with no mirror, so only
* Ro and the buffer are left unchopped. 1.5 MOhm of equal 100 um segments gives D near 100 mV
* per neper and keeps load at vdd - 0.5 V or above, which the small rectifier devices need at ss_cold.
XRo1 vdd nro1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo2 nro1 nro2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo3 nro2 nro3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo4 nro3 nro4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo5 nro4 nro5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo6 nro5 nro6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo7 nro6 nro7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo8 nro7 nro8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo9 nro8 nro9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo10 nro9 nro10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo11 nro10 nro11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo12 nro11 nro12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo13 nro12 nro13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo14 nro13 nro14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo15 nro14 load vss sky130_fd_pr__res_high_po w=0.35 l=100

* OUTPUT BUFFER
* The buffer is outside the chopper, so its offset reaches the error amplifier whole: 320 um2 of
* regular-Vt gate hold it near 0.19 mV. Its gate is the load's only capacitor, for the first
* output pole near 400 kHz, and W/L = 0.8 at 1 uA puts the second, on the error amplifier's
* 5 pF input pair, near 450 kHz.
XMf vdd load out vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfs1a out ib nfs1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs1b nfs1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2a out ib nfs2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2b nfs2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs3a out ib nfs3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs3b nfs3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs4a out ib nfs4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs4b nfs4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
