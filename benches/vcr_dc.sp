leiden-iq VCR effective overdrive at a control voltage

* OPTIONS
.option num_threads=1

* PARAMETERS
* vg is the control voltage at lock, read from the irr run at the same corner and point
.param vg=0.8
.csparam vg={vg}

* FORCE
* the corner's supply, which the VCR itself does not use
Vdd vdd 0 {vdd}
* one VCR unit of the network with its channel at vss and 10 mV across it, in deep triode as in
* the network, where the signal across a VCR is a few mV
Vg g 0 {vg}
Vd d 0 0.01

* DUT
XMv d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MEASURE
* Vov = G / (dG / dvctrl), so that the loop's sensitivity d ln G / d vctrl is 1 / Vov
.control
option numdgt=10
let vlo = vg - 0.005
let vhi = vg + 0.005
dc Vg $&vlo $&vhi 0.005
let g = -i(Vd)/0.01
let g_us = g[1]*1e6
let vov_v = g[1]*0.01/(g[2]-g[0])
echo "g_us = $&g_us"
echo "vov_v = $&vov_v"
.endc
.end
