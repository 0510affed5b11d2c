.subckt leveldet in_p in_n out ib vdd vss

* INPUT COUPLING
* The followers' own offsets put a few mV of DC between in_p and in_n, where the signal is 9 mV at
* 20 mV in, and the detector reads an input offset nearly as an amplitude error (1.4% per mV at
* 20 mV). 1 pF and 1 MOhm put the corner near 160 kHz, and cm is the mean of the two inputs.
XCap in_p ac_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCan in_n ac_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* each 1000 um resistor is eight straight 125 um segments
XRtp1 in_p ntp1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp2 ntp1 ntp2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp3 ntp2 ntp3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp4 ntp3 ntp4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp5 ntp4 ntp5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp6 ntp5 ntp6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp7 ntp6 ntp7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtp8 ntp7 cm vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn1 in_n ntn1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn2 ntn1 ntn2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn3 ntn2 ntn3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn4 ntn3 ntn4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn5 ntn4 ntn5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn6 ntn5 ntn6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn7 ntn6 ntn7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRtn8 ntn7 cm vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp1 ac_p nbp1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp2 nbp1 nbp2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp3 nbp2 nbp3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp4 nbp3 nbp4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp5 nbp4 nbp5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp6 nbp5 nbp6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp7 nbp6 nbp7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbp8 nbp7 cm vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn1 ac_n nbn1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn2 nbn1 nbn2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn3 nbn2 nbn3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn4 nbn3 nbn4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn5 nbn4 nbn5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn6 nbn5 nbn6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn7 nbn6 nbn7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRbn8 nbn7 cm vss sky130_fd_pr__res_high_po w=0.35 l=125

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
* 80 um2 a side holds the pair's offset near 0.4 mV; W/L = 20 keeps it in weak inversion
* each side is two w=20 fingers, drawn ABBA
XMg1a1 g1_n ac_p s1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMg1a2 g1_n ac_p s1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMg1b1 g1_p ac_n s1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMg1b2 g1_p ac_n s1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads of about 120 kOhm set a gain near 3 with the pole above 10 MHz, and the shared resistor drops
* the common mode to vdd - 0.6 V, which the rectifier and stage 2 need at ss_cold
XRl1a c1 g1_n vss sky130_fd_pr__res_high_po w=0.35 l=120
XRl1b c1 g1_p vss sky130_fd_pr__res_high_po w=0.35 l=120
* 250 um in two straight 125 um segments
XRc1a vdd nc1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRc1b nc1 c1 vss sky130_fd_pr__res_high_po w=0.35 l=125

* GAIN STAGE 2
* sixteen units and 140 kOhm loads hold the stage's pole near 6 MHz against the rectifier gates,
* so that D at 2.4 MHz stays within 20% of D at 1 MHz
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
XMu9a s2 ib nu9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu9b nu9 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu10a s2 ib nu10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu10b nu10 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu11a s2 ib nu11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu11b nu11 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu12a s2 ib nu12 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu12b nu12 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu13a s2 ib nu13 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu13b nu13 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu14a s2 ib nu14 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu14b nu14 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu15a s2 ib nu15 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu15b nu15 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu16a s2 ib nu16 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu16b nu16 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain near 6, about 15 for both stages at tt (10 to 24 over the corners)
* two w=4 fingers a side, drawn ABBA
XMg2a1 g2_n g1_p s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2a2 g2_n g1_p s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2b1 g2_p g1_n s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2b2 g2_p g1_n s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl2a c2 g2_n vss sky130_fd_pr__res_high_po w=0.35 l=140
XRl2b c2 g2_p vss sky130_fd_pr__res_high_po w=0.35 l=140
XRc2 vdd c2 vss sky130_fd_pr__res_high_po w=0.35 l=75

* RECTIFIER ON STAGE 1
* unbalanced pairs, K = 8, cross-coupled; small sides summed on rs, large sides to vdd
* A pair's offset moves its threshold of about 75 mV, so the pairs carry 16 and 31 um2 of gate,
* twice the first detector's: four times that put the second stage's pole under 2.4 MHz. Each tail
* is a stack of four 2/20 devices, the W/L of the bias units at four times their area.
XMlaa la ib nla vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlab nla ib nla2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlac nla2 ib nla3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlad nla3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlba lb ib nlb vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlbb nlb ib nlb2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlbc nlb2 ib nlb3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlbd nlb3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1 vdd g1_p la vss sky130_fd_pr__nfet_01v8 w=11.2 l=2.8 ad=3.25 as=3.25 pd=23.18 ps=23.18
XMl2 rs g1_n la vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMl3 vdd g1_n lb vss sky130_fd_pr__nfet_01v8 w=11.2 l=2.8 ad=3.25 as=3.25 pd=23.18 ps=23.18
XMl4 rs g1_p lb vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.81 as=0.81 pd=6.18 ps=6.18

* RECTIFIER ON STAGE 2
XMhaa ha ib nha vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhab nha ib nha2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhac nha2 ib nha3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhad nha3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhba hb ib nhb vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhbb nhb ib nhb2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhbc nhb2 ib nhb3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhbd nhb3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1 vdd g2_p ha vss sky130_fd_pr__nfet_01v8 w=11.2 l=2.8 ad=3.25 as=3.25 pd=23.18 ps=23.18
XMh2 rs g2_n ha vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMh3 vdd g2_n hb vss sky130_fd_pr__nfet_01v8 w=11.2 l=2.8 ad=3.25 as=3.25 pd=23.18 ps=23.18
XMh4 rs g2_p hb vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.81 as=0.81 pd=6.18 ps=6.18

* OUTPUT LOAD
* Referred to vdd with no mirror, so scale mismatch comes from Ro and the tails alone. 1.3 MOhm
* gives D near 100 mV per neper and keeps rs at vdd - 0.5 V or above, which the small rectifier
* devices need at ss_cold. It is drawn as thirteen straight 100 um segments, which LVS merges.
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
XRo13 nro12 rs vss sky130_fd_pr__res_high_po w=0.35 l=100

* OUTPUT BUFFER
* The buffer's offset reaches the error amplifier whole: 320 um2 of regular-Vt gate hold it near
* 0.19 mV. Its gate is the load's only capacitor, for the first output pole near 400 kHz, and
* W/L = 0.8 at 1 uA puts the second, on the error amplifier's 5 pF input pair, near 450 kHz.
XMf vdd rs out vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfs1a out ib nfs1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs1b nfs1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2a out ib nfs2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2b nfs2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs3a out ib nfs3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs3b nfs3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs4a out ib nfs4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs4b nfs4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
