leiden-iq error amplifier loop gain in unity gain

* OPTIONS
* Sparse 1.3 loses the loop gain at the cold corners, against the 1e12 H and 1 F of the loop
* break (tens of dB of scatter above 1 kHz); KLU solves the same deck cleanly.
.option num_threads=1 klu

* PARAMETERS
* The inputs sit at 0.45 V, inside the detectors' output range. The output is held at the tuning
* map's preset level and 40 mV either side, which spans the lock points at every corner.
.param vcm=0.45 dv=0.04

* FORCE
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Vpd pd 0 0
Vhold hold 0 0
Vcm inp 0 {vcm}

* BIAS
* the bias block itself, whose PTAT line sets the amplifier's currents
Xbias ibias pd vdd 0 vbf ib_err ib_st ib_det ib_pre bias

* PRESET LEVEL
* four copies of the map's exponential device on the preset current, as in the map during hold
XMq1 vpre vpre 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMq2 vpre vpre 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMq3 vpre vpre 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMq4 vpre vpre 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vpre ib_pre vpre 0

* DC LOOP
* fb = vcm + out - (vpre + shift), so the loop holds out at vpre + shift; the inductor closes it
* at DC and the capacitor opens it for AC
Efb fb x out vpre 1
Vshift x 0 {vcm}
Lbreak fb inn 1e12
Cinject inn ac 1
Vac ac 0 dc 0 ac 1

* LOAD
* the tuning map with the network's eight VCR gates on vctrl, and the wires
Xmap out vctrl nc_pre hold pd vdd 0 tunemap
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
Xdut inp inn out ib_err ib_st pd hold vdd 0 erramp

* ANALYSIS/MEASURE
* each figure is the worst over the three output levels
.save v(out) v(inn) v(inp) v(vpre) i(vdd)
.csparam vcm={vcm} dv={dv}
.control
let worst_gain = 1000
let worst_pm = 1000
let worst_ugb = 1e12
foreach k -1 0 1
  let xv = vcm - $k*dv
  alter vshift dc = $&xv
  op
  let vout = v(out)
  let vpre = v(vpre)
  let vos_mv = (v(inp)-v(inn))*1e3
  let idd_ua = -i(vdd)*1e6
  echo "output $&vout V against the preset $&vpre V: input offset $&vos_mv mV, supply $&idd_ua uA"
  ac dec 20 1m 100meg
  let loop = -v(out)/v(inn)
  let mag = db(loop)
  let phase = 180/PI*cph(loop)
  meas ac ugb when mag=0
  meas ac phase_ugb find phase when mag=0
  let pm = 180+phase_ugb
  let gain = mag[0]
  echo "  dc gain $&gain dB, unity gain $&ugb Hz, phase margin $&pm degrees"
  if gain < worst_gain
    let worst_gain = gain
  end
  if pm < worst_pm
    let worst_pm = pm
  end
  if ugb < worst_ugb
    let worst_ugb = ugb
  end
  setplot const
end
let pm_deg = worst_pm
let dc_gain_db = worst_gain
let ugb_khz = worst_ugb/1e3
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_khz = $&ugb_khz"
.endc
.end
