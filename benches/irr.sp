leiden-iq image rejection from power-down

* OPTIONS
.option num_threads=1 reltol=1e-4 method=gear

* PARAMETERS
* vin source amplitude (V peak differential), fin IF (Hz), range 0 for A and 1 for B
.param t_pd=2u t_hold=12u t_stop=180u

* FORCE
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg

* source: 10 kOhm and 1 pF on each pin
Vsp sp 0 dc 0 sin(0 {vin/2} {fin})
Vsn sn 0 dc 0 sin(0 {-vin/2} {fin})
Rsp sp in_p 10k
Rsn sn in_n 10k
Csp in_p 0 1p
Csn in_n 0 1p

* digital pins through kit inverters on their own supply
Vpdb pdb 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd})
Vholdb holdb 0 pwl(0 0 {t_hold} 0 {t_hold+1n} {vdd})
Vrangeb rangeb 0 {(1-range)*vdd}
Xipd pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1
Xihold holdb 0 0 vdig vdig hold sky130_fd_sc_hd__inv_1
Xirange rangeb 0 0 vdig vdig rng sky130_fd_sc_hd__inv_1


* loads
Cip i_p 0 1p
Cin i_n 0 1p
Cqp q_p 0 1p
Cqn q_n 0 1p

* DUT
.include $ROOT/circuit/leiden_iq.spice
Xdut in_p in_n i_p i_n q_p q_n ibias pd hold rng vdd 0 leiden_iq

* MEASURE
.save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vctrl) v(xdut.xrccr.na_p) v(xdut.xrccr.na_n) i(vdd)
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
linearize v(i_p) v(i_n) v(q_p) v(q_n) vctrl na_p na_n idd
wrdata irr.dat v(i_p) v(i_n) v(q_p) v(q_n) vctrl na_p na_n idd
.endc
.end
