leiden-iq level detector slope, level, ripple and current

* OPTIONS
.option num_threads=1 reltol=1e-4 method=gear

* PARAMETERS
* vin source amplitude (V peak differential); the slope comes from two copies at 0.9 and 1.1 vin
* 0.495 vin/2 per follower gate gives 0.47 vin at the detector after the follower gain of 0.95
.param fin=1e6 rsrc=30k t_stop=30u
.param vlo={0.495*0.9*vin/2} vmid={0.495*vin/2} vhi={0.495*1.1*vin/2}

* FORCE
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vdlo vdlo 0 {vdd}
Vdmid vdmid 0 {vdd}
Vdhi vdhi 0 {vdd}

* follower drive, antiphase about 0 V through the source resistance
Vslp slp 0 dc 0 sin(0 {vlo} {fin})
Vsln sln 0 dc 0 sin(0 {-vlo} {fin})
Vsmp smp 0 dc 0 sin(0 {vmid} {fin})
Vsmn smn 0 dc 0 sin(0 {-vmid} {fin})
Vshp shp 0 dc 0 sin(0 {vhi} {fin})
Vshn shn 0 dc 0 sin(0 {-vhi} {fin})
Rslp slp alp {rsrc}
Rsln sln aln {rsrc}
Rsmp smp amp {rsrc}
Rsmn smn amn {rsrc}
Rshp shp ahp {rsrc}
Rshn shn ahn {rsrc}

* follower bias: one reference diode at 1 uA, as in the bias block
XDf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibf vbf 0 1u

* detector bias into each ib pin, from its own supply so that idd holds the detector alone
Iblo vref iblo 1u
Ibmid vref ibmid 1u
Ibhi vref ibhi 1u

* follower loads
Cdlp dlp 0 1p
Cdln dln 0 1p
Cdmp dmp 0 1p
Cdmn dmn 0 1p
Cdhp dhp 0 1p
Cdhn dhn 0 1p

* DUT
Xflp alp dlp vbf vdd 0 follower
Xfln aln dln vbf vdd 0 follower
Xfmp amp dmp vbf vdd 0 follower
Xfmn amn dmn vbf vdd 0 follower
Xfhp ahp dhp vbf vdd 0 follower
Xfhn ahn dhn vbf vdd 0 follower
Xdlo dlp dln outlo iblo vdlo 0 leveldet
Xdmid dmp dmn outmid ibmid vdmid 0 leveldet
Xdhi dhp dhn outhi ibhi vdhi 0 leveldet

* error amplifier input pair on each output
* four 42/20 lvt devices with the bulk on vdd, as in the error amplifier; source and drain sit at
* its tail level, so the gate sees the pair's 5 pF
Vtail vtail 0 0.95
XMlloa vtail outlo vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMllob vtail outlo vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlloc vtail outlo vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMllod vtail outlo vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlmida vtail outmid vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlmidb vtail outmid vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlmidc vtail outmid vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlmidd vtail outmid vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlhia vtail outhi vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlhib vtail outhi vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlhic vtail outhi vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMlhid vtail outhi vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 ad=12.18 as=12.18 pd=84.58 ps=84.58
Cwlo outlo 0 10f
Cwmid outmid 0 10f
Cwhi outhi 0 10f

* ANALYSIS/MEASURE
* averages over the last 10 us (ten periods at 1 MHz); ripple_mv is the peak, half of peak to peak
.save v(outlo) v(outmid) v(outhi) i(vdmid)
* 10 ns, 100 points a cycle: against 5 ns D moved by under 0.5%
.tran 10n {t_stop} 0 10n
.control
run
meas tran out_lo avg v(outlo) from=20u to=30u
meas tran out_mid avg v(outmid) from=20u to=30u
meas tran out_hi avg v(outhi) from=20u to=30u
meas tran out_max max v(outmid) from=25u to=30u
meas tran out_min min v(outmid) from=25u to=30u
meas tran idd_mid avg i(vdmid) from=20u to=30u
* the output falls as the amplitude rises
let d_mv = 1000*(out_lo - out_hi)/ln(1.1/0.9)
let out_v = out_mid
let ripple_mv = 1000*(out_max - out_min)/2
let idd_ua = -1e6*idd_mid
print d_mv out_v ripple_mv idd_ua
.endc
.end
