.subckt bias ibias pd vdd vss vbf ib_err ib_st ib_det ib_pre

* POWER-DOWN INVERTER
XMi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE DIODE
* Every large current is a copy of this diode, so its sinks run in strong inversion (w=2 l=16,
* about 0.25 V of overdrive) with the area for about 1% of current sigma. In power-down the
* switch takes the reference current to vss, so the pin stays near 0 V.
XMd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS SINKS
XMsf vbf ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMst ib_st ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpn pg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLLOWER REFERENCE
* one diode for the four followers, the same unit as their sources: lvt w=2 l=8 runs about
* 0.25 V of overdrive at 1 uA for about 1.2% of current sigma a unit, and its 0.9 to 1.0 V of
* Vsg leaves the sink below in saturation at 1.62 V
XMfd vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS SOURCES
* Both detectors hang on one line, ib_det, so their tails share one gate voltage and a
* mismatch of these units moves both detectors alike. The same lvt w=2 l=8 unit.
XMpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1 ib_det pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 ib_det pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* preset current of the tuning map, about 1.1 uA during hold only: four units of W/L 0.07
* against the diode's 0.25, for four preset devices of the map's size
XMpre1 ib_pre pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpre2 ib_pre pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpre3 ib_pre pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpre4 ib_pre pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DETECTOR LINE START-UP
* The detectors' sinks put about 34 pF of gate on ib_det, which 2 uA alone would take 13 us to
* charge. While two detector sink units on the line carry less than Mku's 0.04 uA, a tenth of
* their final current, kb stays high and sixteen more units charge the line at 18 uA. The boost
* ends below the final level at every corner, so it is off in steady state.
XMkua kb pg nku vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkub nku pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkna kb ib_det nk vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMknb nk ib_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMknc kb ib_det nk2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMknd nk2 ib_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMki_p kbb kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMki_n kbb kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMks ib_det kbb nbo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo1 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo2 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo3 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo4 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo5 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo6 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo7 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo8 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo9 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo10 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo11 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo12 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo13 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo14 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo15 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo16 nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT CORE
* The error amplifier's bias. Two weak-inversion nMOS at a 1:8 size ratio carry equal currents
* through the pMOS mirror, so 400 kOhm under the large one drops n Ut ln 8 and the current is
* n Ut ln 8 / R, 0.18 uA at 27 C. The pair's gm1 is then ln 8 / (2 R), independent of temperature.
XMc1 x x vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2a y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2b y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2c y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2d y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2e y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2f y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2g y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2h y x rc vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 400 kOhm as four straight segments
XRc1 rc nrc1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRc2 nrc1 nrc2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRc3 nrc2 nrc3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRc4 nrc3 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMp1 x y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 y y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3 ib_err x vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT START-UP
* While the core carries no current, x is low and the weak source on pg holds s high, so Ms1
* pulls the mirror's gates down. Once x rises Ms3 takes s low. About 20 nA flows in Ms2 while
* the core runs.
XMs2a s pg ns2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2b ns2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs3 s x vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1 y s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN SWITCHES
XMpoff pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfoff vbf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMyoff y pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxoff x pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsoff s pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkoff kb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
