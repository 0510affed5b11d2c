.subckt erramp inp inn out ib ibs pd hold vdd vss

* CONTROL INVERTERS
XMpdi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpdi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhdi_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMhdi_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the replica currents stop about 30 ns after the hold switches open, so the replica nodes
* cannot drag out and nz on the way down
XRhd hold holdd vss sky130_fd_pr__res_high_po w=0.35 l=400
XChd holdd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* TAIL
* ib is proportional to absolute temperature, so gm1 of the weak-inversion pair, and with it the
* loop gain, does not fall as 1 / Ut
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE SOURCE
* The second stage's current noise reaches vint through 1/gm2, and the map turns it into ln R
* almost one for one. It is a copy of the 1 uA reference in strong inversion (lvt w=2 l=8), away
* from the PTAT core, whose own loop multiplies its shot noise.
XMsd ibs ibs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs out ibs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* 1 uA through two load units, with no degeneration, so that 1/gm2 is small. The load's 630 kOhm
* drops n Ut ln 8 x 630 / 800 of the PTAT current, which a density about five times the load's
* matches, so n1 sits near da; the density moves with the PTAT tail over temperature by about
* 1.3 times either way, about 10 mV at n1 against the first stage's gain.
XM6a out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6b out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COMPENSATION
* Cc of 11.6 pF with the PTAT tail puts fu at 16 to 35 kHz over the corners, which takes the
* weakest loop (ss_hot, 2.4 MHz, 20 mV) to about 11 us and leaves the strongest (ff_cold, 0.8 MHz)
* about 15% of overshoot. Rz of 180 kOhm against 1/gm2 of about 35 kOhm puts the zero near
* 95 kHz. Loop gain is set by gm1, not Cc: above the zero the gain levels off at gm1 (Rz - 1/gm2).
XRz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=180
XCc out nz sky130_fd_pr__cap_mim_m3_1 w=76 l=76

* REPLICA BIAS
* during hold nz and n1 are tied to a replica of the second stage, so Cc already carries its
* running charge when hold falls; the tuning map holds out at its preset
XSib ibs hold ibr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSibu ibr holdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbr vbal ibr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE REPLICA
* a copy of the second stage at its current
XM6ra vbal vbal vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6rb vbal vbal vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSbaln vbal hold nz vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSbalp vbal holdb nz vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* n1 is tied as well: its 3.5 pF of second-stage gate would take 1 us to follow through Rz
XSn1n vbal hold n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn1p vbal holdb n1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN
XMoff ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffs ibs pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoz out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnz n1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATE
* out is vint, whose wire is counted in the top level
Cw_da da vss 5f
Cw_n1 n1 vss 5f
.ends
