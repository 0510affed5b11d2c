ideal RC-CR network written out as the irr bench writes its record

* OPTIONS
* trap, because gear damps the LP and HP branches unequally, by (wh)^2/3 in amplitude
.option num_threads=1 reltol=1e-4 method=trap

* PARAMETERS
* the pole sits at fin/1.01, so Q/I = j 1.01: 1 % gain error and no phase error
.param fin=0.8e6 vin=0.05 c=1p r={1.01/(6.283185307179586*fin*c)}

* FORCE
* 30 uA of supply current and vctrl at 0.9 V with 1 mV of ripple at 2 fin
Vdd vdd 0 1.8
Rdd vdd 0 60k
Vsp in_p 0 dc 0 sin(0 {vin/2} {fin})
Vsn in_n 0 dc 0 sin(0 {-vin/2} {fin})

* DUT
.subckt rccr in_p in_n lp_p lp_n hp_p hp_n
* node a carries 0.8 of the input
Enap na_p 0 in_p 0 0.8
Enan na_n 0 in_n 0 0.8
Rlpp na_p lp_p {r}
Clpp lp_p 0 {c}
Rlpn na_n lp_n {r}
Clpn lp_n 0 {c}
Chpp na_p hp_p {c}
Rhpp hp_p 0 {r}
Chpn na_n hp_n {c}
Rhpn hp_n 0 {r}
.ends
.subckt ideal in_p in_n i_p i_n q_p q_n
Xrccr in_p in_n i_p i_n q_p q_n rccr
Vvctrl vctrl 0 dc 0.9 sin(0.9 1m {2*fin})
Rvctrl vctrl 0 1meg
.ends
Xdut in_p in_n i_p i_n q_p q_n ideal

* MEASURE
.save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vctrl) v(xdut.xrccr.na_p) v(xdut.xrccr.na_n) i(vdd)
.tran 5n 180u 0 5n
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vctrl = v(xdut.vctrl)
let na_p = v(xdut.xrccr.na_p)
let na_n = v(xdut.xrccr.na_n)
let idd = -i(vdd)
linearize v(i_p) v(i_n) v(q_p) v(q_n) vctrl na_p na_n idd
wrdata irr.dat v(i_p) v(i_n) v(q_p) v(q_n) vctrl na_p na_n idd
.endc
.end
