leiden-iq error amplifier loop gain in unity gain

* OPTIONS
.option num_threads=1

* PARAMETERS
* out sits near the middle of the vctrl window while the inputs sit at 0.45 V
.param vcm=0.45 vout=0.8

* FORCE
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0
* the bias block sinks 1 uA from ib
Iib ib 0 1u
Vcm inp 0 {vcm}

* loop closed at DC through a level shift and the inductor, opened for AC by the capacitor
Vshift out fb {vout-vcm}
Lbreak fb inn 1e12
Cinject inn ac 1
Vac ac 0 dc 0 ac 1

* load: the top level's VCR gate filter, four VCRs of two w=0.5 l=5 units each, and the wires
XRf out vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=500
XCf vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMv1 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv2 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv3 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv4 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv5 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv6 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv7 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv8 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_out out 0 10f
Cw_vctrl vctrl 0 15f

* DUT
Xdut inp inn out ib pd hold vdd 0 erramp

* ANALYSIS
.save v(out) v(inn) v(inp) i(vdd)
.ac dec 20 1m 100meg

* MEASURE
.control
op
let idd_ua = -i(vdd)*1e6
let vos_mv = (v(inp)-v(inn))*1e3
echo "supply current $&idd_ua uA"
echo "input offset at this output level $&vos_mv mV"
run
let loop = -v(out)/v(inn)
let mag = db(loop)
let phase = 180/PI*cph(loop)
meas ac ugb when mag=0
meas ac phase_ugb find phase when mag=0
let pm_deg = 180+phase_ugb
let dc_gain_db = mag[0]
let ugb_khz = ugb/1e3
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_khz = $&ugb_khz"
.endc
.end
