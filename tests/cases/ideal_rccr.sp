ideal RC-CR network written out as the irr bench writes its record

* OPTIONS
* trap, because gear damps the LP and HP branches unequally, by (wh)^2/3 in amplitude
.option num_threads=1 reltol=1e-4 method=trap

* PARAMETERS
* the pole sits at fin/1.01, so Q/I = j 1.01: 1 % gain error and no phase error
.param fin=0.8e6 vin=0.05 c=1p r={1.01/(6.283185307179586*fin*c)}
.param t_pd=2u t_hold=12u t_window=20u
.param t_lock=148u
.param t_stop={t_hold+t_lock+t_window}
* the loop's decay: ln(A_Q / A_I) is 0.05 above its final value at hold, with a 10 us time constant
.param size=0.05 tau=10u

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
Xrccr in_p in_n i_p i_n hp_p hp_n rccr
Bqp q_p 0 v = v(hp_p)*exp(size*exp(-max(time-t_hold, 0)/tau))
Bqn q_n 0 v = v(hp_n)*exp(size*exp(-max(time-t_hold, 0)/tau))
Vvctrl vctrl 0 dc 0.9 sin(0.9 1m {2*fin})
Rvctrl vctrl 0 1meg
.ends
Xdut in_p in_n i_p i_n q_p q_n ideal

* R PROBE
* a conductance of 10 uS per volt of vctrl, so the current has the relative ripple of vctrl,
* 1 mV in 0.9 V
Eprobe gprobe 0 xdut.vctrl 0 1
Vprobe dprobe 0 10m
Bprobe dprobe 0 i = 1e-5*v(gprobe)*v(dprobe)

* MEASURE
.save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vctrl) v(xdut.xrccr.na_p) v(xdut.xrccr.na_n) i(vdd)
+ i(vprobe)
.csparam t_pd={t_pd} t_hold={t_hold} t_window={t_window} t_stop={t_stop}
.tran 5n {t_stop} 0 5n
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vctrl = v(xdut.vctrl)
let na_p = v(xdut.xrccr.na_p)
let na_n = v(xdut.xrccr.na_n)
let idd = -i(vdd)
let iprobe = -i(vprobe)
linearize v(i_p) v(i_n) v(q_p) v(q_n) vctrl na_p na_n idd iprobe
wrdata irr.dat v(i_p) v(i_n) v(q_p) v(q_n) vctrl na_p na_n idd iprobe
echo t_pd $&t_pd > irr.par
echo t_hold $&t_hold >> irr.par
echo t_window $&t_window >> irr.par
echo t_stop $&t_stop >> irr.par
.endc
.end
