.subckt tunemap vint vctrl ibp hold pd vdd vss

* HOLD INVERTER
XMhi_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMhi_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* EXPONENTIAL DEVICE
* W/L = 20 keeps it in weak inversion up to about 0.5 uA at every corner, so I_t follows
* exp(vint / n Ut) across the whole window; its source is on vss, where vint is referred
XMt nd vint vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR 1:1
* Each device's relative current noise becomes half as much in ln R, so the exponential device
* carries the replica's whole current. l=4 units keep the diode node's pole above 1 MHz at 50 nA.
XMpd nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpo vctrl nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCR REPLICA
* four of the network's VCR units in series, diode-connected, with the VCRs' own threshold and
* body. In saturation its overdrive is sqrt(2 I_t / beta), so the VCRs' conductance goes as
* sqrt(I_t) and d ln R / d vint = -1 / (2 n Ut) whatever the corner. Four units put the lock
* points between 0.1 and 0.8 uA.
XMr1 vctrl vctrl nr1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr2 nr1 vctrl nr2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr3 nr2 vctrl nr3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr4 nr3 vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCTRL CAPACITOR
* With the VCR and replica gates about 2 pF, against the replica's 0.3 to 0.8 MOhm at lock. The
* map's own noise in ln R falls as the square root of this capacitance, and 1 pF left it at half
* the noise budget at ff_cold; 30 um is the kit generator's largest unit.
XCv vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PRESET
* During hold vint is tied to four copies of the exponential device carrying four times the
* preset current, so the replica starts at the preset current, near the geometric middle of the
* lock points. Four copies hold vint against Cc with 1/gm near 60 kOhm, so the preset settles
* within the hold. The preset current flows only during hold.
XSq ibp hold np vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq1 np np vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMq2 np np vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMq3 np np vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMq4 np np vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSvn np hold vint vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSvp np holdb vint vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* vint is pulled to vss by the error amplifier, which turns the map off; vctrl follows to vss
XMz vctrl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATE
Cw_nd nd vss 2f
.ends
