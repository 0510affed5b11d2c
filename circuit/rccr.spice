.subckt rccr in_p in_n lp_p lp_n hp_p hp_n vctrl range vdd vss

* AC COUPLING
* 10 pF against about 33 kOhm of network keeps the input factor near 0.7 at 1 MHz; six 28.5 um
* units give 9.9 pF, since the kit's MIM generator stops at 30 um
XCc1p in_p na_p sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc2p in_p na_p sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc3p in_p na_p sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc4p in_p na_p sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc5p in_p na_p sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc6p in_p na_p sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc1n in_n na_n sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc2n in_n na_n sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc3n in_n na_n sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc4n in_n na_n sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc5n in_n na_n sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc6n in_n na_n sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* BIAS TO VSS
* 400 kOhm puts the network at 0 V DC; it loads the shared node a only, so I and Q see it alike
XRbp na_p vss vss sky130_fd_pr__res_high_po w=0.35 l=400
XRbn na_n vss vss sky130_fd_pr__res_high_po w=0.35 l=400

* VCR, LP SERIES AND HP SHUNT
* lvt 1/5 gives 40 to 110 kOhm for vctrl 0.6 to 1.05 V over the corners; 5 um2 of gate keeps
* the distributed gate capacitance near 3% of C_B
* Each VCR is two parallel 0.5/5 units, which LVS merges. The kit's models give the drain 40% of
* the channel charge (xpart = 0), an artefact at Vds = 0, so the two units name opposite ends
* their drain and the pair splits the charge evenly.
XMlppa na_p vctrl lp_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlppb lp_p vctrl na_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlpna na_n vctrl lp_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlpnb lp_n vctrl na_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhppa vss vctrl hp_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhppb hp_p vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhpna vss vctrl hp_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhpnb hp_n vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LP VCR PHASE COMPENSATION
* The floating LP VCR's channel charge acts as a negative capacitance of about 8 fF across R,
* which alone puts HP 0.25 to 0.32 degrees past quadrature in range B. A 2.2 um MIM across each
* LP VCR cancels most of it. Its bottom plate is on node a, where a load costs no phase.
XCkp lp_p na_p sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCkn lp_n na_n sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* C_B, FIXED
* four 0.3 pF units, 1.19 pF: R at lock is 66 kOhm at 2 MHz
XClbp1 lp_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbp2 lp_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbp3 lp_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbp4 lp_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbn1 lp_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbn2 lp_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbn3 lp_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClbn4 lp_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbp1 hp_p na_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbp2 hp_p na_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbp3 hp_p na_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbp4 hp_p na_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbn1 hp_n na_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbn2 hp_n na_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbn3 hp_n na_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChbn4 hp_n na_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* C_A, SWITCHED HALF FOR RANGE A
* top plates on lp and hp; the LP switch sits under its cap and the HP switch at node a, so both
* switches keep their source near 0 V and both branches see the same cap impedance
XClap1 lp_p sla_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClap2 lp_p sla_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClap3 lp_p sla_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClap4 lp_p sla_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClan1 lp_n sla_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClan2 lp_n sla_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClan3 lp_n sla_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XClan4 lp_n sla_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChap1 hp_p sha_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChap2 hp_p sha_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChap3 hp_p sha_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChap4 hp_p sha_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChan1 hp_n sha_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChan2 hp_n sha_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChan3 hp_n sha_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XChan4 hp_n sha_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* RANGE SWITCHES
* 4/0.15 gives about 150 Ohm at ss_cold, a 0.1% real part against 1.2 pF at 1.2 MHz
XSlp sla_p rangeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSln sla_n rangeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XShp sha_p rangeb na_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XShn sha_n rangeb na_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RANGE INVERTER
XMip rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
