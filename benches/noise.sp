leiden-iq R modulation by the noise of the error amplifier, tuning map and bias

* OPTIONS
* ngspice runs no .noise under KLU, so the Sparse solver is named
.option num_threads=1 sparse

* PARAMETERS
* The detector slope is the corner's smallest over the range edges and the amplitude range, from
* the leveldet bench on the extracted detector, where the loop suppresses least: tt 97.4, ss_cold
* 118.7, ss_hot 74.4, ff_cold 104.2 and ff_hot 36.6 mV per neper. The corner is told by its supply
* and temperature. glock is one VCR unit at the centre of range B, with two units a VCR and
* R = 1 / (2 pi 2 MHz C_B) for C_B of 1.19 pF.
.param vcm=0.45
.param rlock={1/(2*3.14159265*2e6*1.19e-12)} glock={0.5/rlock}
.param vprobe=0.01 mprobe=1e8
.param icheck=0.1u

* FORCE
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Vpd pd 0 0
Vhold hold 0 0
Vcm inn 0 dc {vcm} ac 1

* BIAS
Xbias ibias pd vdd 0 vbf ib_err ib_st ib_det ib_pre bias

* DUT
Xerr inp inn vint ib_err ib_st pd hold vdd 0 erramp
Xmap vint vctrl ib_pre hold pd vdd 0 tunemap
XMv1 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv2 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv3 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv4 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv5 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv6 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv7 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMv8 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_vint vint 0 10f
Cw_vctrl vctrl 0 15f

* R PROBE
* One VCR unit on a unity-gain copy of vctrl, so that m times its gate does not load vctrl, with
* 10 mV across it. The large m makes its own channel noise small against its current. lnr is
* ln(G / glock) of one unit and the output of the noise analysis. max() keeps ln defined while
* the operating point is searched.
Eprobe gprobe 0 vctrl 0 1
Vprobe dprobe 0 {vprobe}
XMprobe dprobe gprobe 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={mprobe}
Blnr lnr 0 V = ln(max(-i(Vprobe)/({mprobe*vprobe*glock}), 1e-6))

* LOOP
* The network and both detectors are replaced by a noiseless source: the positive input falls by
* the detector slope for each neper of G above the lock, and inn sits at vcm, so the loop locks
* near glock.
Bslope dslope 0 V = {vdd} < 1.7 ? (temper < 0 ? 0.1187 : 0.0744) : ({vdd} > 1.9 ? (temper < 0 ? 0.1042 : 0.0366) : 0.0974)
Binp inp 0 V = ({vcm}) - v(dslope)*v(lnr)

* POLY NOISE CHECK
* a res_high_po of Rz's size on its own current source, against 4kTR of its own resistance
XRcheck rcheck 0 0 sky130_fd_pr__res_high_po w=0.35 l=320
Icheck 0 rcheck dc {icheck} ac 1
Btemp tk 0 V = temper + 273.15

* MEASURE
.csparam icheck={icheck}
.control
op
let vint_v = v(vint)
let vctrl_v = v(vctrl)
let lnr_dc = v(lnr)
let rcheck_ohm = v(rcheck)/icheck
let kelvin = v(tk)
let dslope_mv = v(dslope)*1e3
echo "dslope_mv = $&dslope_mv"
echo "vint_v = $&vint_v"
echo "vctrl_v = $&vctrl_v"
echo "lnr_dc = $&lnr_dc"
set dcplot = $curplot

* 4kTR OF THE POLY RESISTOR
* white over 10 to 20 kHz, so the band's integral is 10 kHz of 4kTR
noise v(rcheck) Icheck lin 2 10k 20k
let poly_ratio = onoise_total^2/(4*boltz*{$dcplot}.kelvin*{$dcplot}.rcheck_ohm*10e3)
echo "poly_noise_ratio = $&poly_ratio"
set polyplot = $curplot

* LOOP NOISE
noise v(lnr) Vcm dec 50 1k 1meg 1
let total = onoise_total
let probe_ratio = onoise_total.m.xmprobe.msky130_fd_pr__nfet_01v8_lvt/total
echo "probe_ratio = $&probe_ratio"

* CONTRIBUTORS
* Noise power of each group of devices at lnr; the rest is what no group holds.
set nmos = msky130_fd_pr__nfet_01v8
set nlvt = msky130_fd_pr__nfet_01v8_lvt
set pmos = msky130_fd_pr__pfet_01v8
set plvt = msky130_fd_pr__pfet_01v8_lvt
set groups = ( ptat_core erramp_bias_mirror erramp_input_pair erramp_load_mirror erramp_second_stage erramp_rz map_exponential_device map_mirror map_vcr_replica r_probe rest )
let power = vector(11)*0

* PTAT core with its start-up
foreach dev xbias.xmc1 xbias.xmc2a xbias.xmc2b xbias.xmc2c xbias.xmc2d xbias.xmc2e xbias.xmc2f xbias.xmc2g xbias.xmc2h xbias.xmc3 xbias.xms1 xbias.xms3
  let power[0] = power[0] + onoise_total.m.{$dev}.$nmos^2
end
foreach dev xbias.xmp1 xbias.xmp2
  let power[0] = power[0] + onoise_total.m.{$dev}.$pmos^2
end
foreach dev xbias.xms2a xbias.xms2b
  let power[0] = power[0] + onoise_total.m.{$dev}.$plvt^2
end
foreach dev xbias.xrc1 xbias.xrc2 xbias.xrc3 xbias.xrc4
  let power[0] = power[0] + onoise_total_r.{$dev}.rbody^2 + onoise_total_r.{$dev}.rhead^2
end

foreach dev xerr.xmb xerr.xmt
  let power[1] = power[1] + onoise_total.m.{$dev}.$pmos^2
end
foreach dev xerr.xmsd xerr.xms
  let power[1] = power[1] + onoise_total.m.{$dev}.$plvt^2
end
let power[1] = power[1] + onoise_total.m.xbias.xmst.{$nmos}^2

foreach dev xerr.xmp1a xerr.xmp1b xerr.xmp1c xerr.xmp1d xerr.xmp2a xerr.xmp2b xerr.xmp2c xerr.xmp2d
  let power[2] = power[2] + onoise_total.m.{$dev}.$plvt^2
end

foreach dev xerr.xml1 xerr.xml2
  let power[3] = power[3] + onoise_total.m.{$dev}.$nlvt^2
end
foreach dev xerr.xrl1 xerr.xrl2
  let power[3] = power[3] + onoise_total_r.{$dev}.rbody^2 + onoise_total_r.{$dev}.rhead^2
end

foreach dev xerr.xm6a xerr.xm6b
  let power[4] = power[4] + onoise_total.m.{$dev}.$nlvt^2
end

let power[5] = onoise_total_r.xerr.xrz.rbody^2 + onoise_total_r.xerr.xrz.rhead^2

let power[6] = onoise_total.m.xmap.xmt.{$nmos}^2

foreach dev xmap.xmpd xmap.xmpo
  let power[7] = power[7] + onoise_total.m.{$dev}.$pmos^2
end

foreach dev xmap.xmr1 xmap.xmr2 xmap.xmr3 xmap.xmr4
  let power[8] = power[8] + onoise_total.m.{$dev}.$nlvt^2
end

let power[9] = onoise_total.m.xmprobe.{$nlvt}^2
let rest = total^2 - mean(power)*length(power)
if rest > 0
  let power[10] = rest
end

let left = power
foreach place 1 2 3
  let top = vecmax(left)
  let k = 0
  foreach name $groups
    if left[k] eq top
      let rms_pct = 100*sqrt(top)
      let share_pct = 100*top/total^2
      echo "contributor $place: $name, $&rms_pct % rms, $&share_pct % of the noise power"
      let left[k] = -1
      break
    end
    let k = k + 1
  end
end

* FIGURE
* The figure is printed only when every check holds, so that a silent resistor, a noisy probe
* or a loop off the lock never reads as a low figure.
let poly_ratio = {$polyplot}.poly_ratio
let lnr_dc = {$dcplot}.lnr_dc
let held = 0
if poly_ratio ge 0.8 and poly_ratio le 1.2
  let held = held + 1
else
  echo "ERROR: the poly resistor makes $&poly_ratio of its 4kTR, outside 0.8 to 1.2"
end
if probe_ratio lt 0.01
  let held = held + 1
else
  echo "ERROR: the R probe's own noise is $&probe_ratio of the figure, not under 0.01"
end
if abs(lnr_dc) le 0.1
  let held = held + 1
else
  echo "ERROR: the loop sits $&lnr_dc neper off the lock"
end
let r_noise_pct = 100*total
if held eq 3
  echo "r_noise_pct = $&r_noise_pct"
else
  echo "ERROR: no r_noise_pct, a check failed"
end
.endc
.end
