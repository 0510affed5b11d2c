.subckt erramp inp inn out ib pd hold vdd vss

* CONTROL INVERTERS
XMpdi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpdi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhdi_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMhdi_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the replica currents stop about 30 ns after the hold switches open, so the replica nodes
* cannot drag out and nz on the way down
XRhd hold holdd vss sky130_fd_pr__res_high_po w=0.35 l=400
XChd holdd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* BIAS MIRROR
* ib is proportional to absolute temperature, so gm1 of the weak-inversion pair, and with it the
* loop gain, does not fall as 1 / Ut. One 4/2 unit a branch: the tail takes ib and the second stage
* six times ib. Units are repeated because one wide device does not scale with its width.
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1 out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2 out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs3 out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs4 out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs5 out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs6 out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS FILTER
* The second stage's current noise reaches vint through 1/gm2 and the map turns it into ln R, so
* its gates sit behind 1 MOhm and 17 pF, a pole near 9 kHz, below most of the band the loop does
* not suppress. The switch bypasses the filter during hold, so the bias starts within the hold.
XRf1 ib nrf1 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRf2 nrf1 nrf2 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRf3 nrf2 nrf3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRf4 nrf3 ibf vss sky130_fd_pr__res_high_po w=0.35 l=250
XCf1 vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCf2 vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCf3 vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCf4 vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCf5 vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSf ib holdb ibf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT SWITCHES
* hold ties both gates of the pair to inn, which leaves the pair at the detector common mode
XSinn inp holdb gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSinp inp hold gp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSshn gp hold inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSshp gp holdb inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* 3360 um2 a side for 0.27 mV offset sigma. The bulk on vdd raises Vsg at low common mode.
XMp1a da inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp1b da inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp1c da inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp1d da inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp2a n1 gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp2b n1 gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp2c n1 gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMp2d n1 gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58

* LOAD MIRROR
* weak inversion with 630 kOhm degeneration keeps da low and the mirror offset small
XMl1 da da sa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMl2 n1 da sb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRl1 sa vss vss sky130_fd_pr__res_high_po w=0.35 l=630
XRl2 sb vss vss sky130_fd_pr__res_high_po w=0.35 l=630

* SECOND STAGE
* Six times the tail current through three load units, with no degeneration, because 1/gm2 sets
* how much of the stage's own and its bias's noise reaches vint. The load's 630 kOhm drops
* n Ut ln 8 x 630 / 970 of the PTAT current, so at four times the load's current density the
* stage's Vgs matches da at every temperature and corner, and n1 sits at da.
XM6a out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6b out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6c out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COMPENSATION
* Cc of 11.6 pF sets the amplitude loop between its two ends: the strongest loop (ff_cold,
* 0.8 MHz) must cross over well below the detectors' delay, and the weakest (ss_hot, 2.4 MHz,
* 20 mV) must still settle within 100 us. Rz at 2.4 times R6 tracks 1/gm of the second stage and
* puts the zero near 100 kHz by estimate. A larger Rz adds lead there but raises the gain above
* the zero, and with it the detectors' 2f ripple on vctrl.
XRz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=180
XCc out nz sky130_fd_pr__cap_mim_m3_1 w=76 l=76

* REPLICA BIAS
* during hold nz and n1 are tied to a replica of the second stage, so Cc already carries its
* running charge when hold falls; the tuning map holds out at its preset
XSib ib hold ibr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSibu ibr holdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbr1 vbal ibr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbr2 vbal ibr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbr3 vbal ibr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbr4 vbal ibr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbr5 vbal ibr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbr6 vbal ibr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE REPLICA
* a copy of the second stage at its current
XM6ra vbal vbal vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6rb vbal vbal vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6rc vbal vbal vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSbaln vbal hold nz vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSbalp vbal holdb nz vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* n1 is tied as well: its 10 pF of second-stage gate would take 3 us to follow through Rz
XSn1n vbal hold n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn1p vbal holdb n1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN
XMoff ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoz out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnz n1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATE
* out is vint, whose wire is counted in the top level
Cw_da da vss 5f
Cw_n1 n1 vss 5f
.ends
