leiden-iq amplitude loop relock after the IF is gated off

* OPTIONS
* ngspice's default reltol of 1e-3: this bench times the loop to a tenth of a dB, and 1e-4 took
* 1.6 times the CPU for a few tenths of a microsecond of settling
.option num_threads=1 reltol=1e-3 method=gear

* PARAMETERS
* vin source amplitude (V peak differential), range 0 for A at 0.8 MHz and 1 for B at 2 MHz
* the IF is gated off from t_off to t_on; t_stop leaves 70 us to relock, and a relock that
* has not settled 10 us before t_stop fails the post
.param fin={0.8e6+1.2e6*range}
.param t_pd=2u t_hold=12u t_off=30u t_on=130u t_stop=200u t_ramp=5n
* 20 ns steps, 20 points a cycle at 2.4 MHz: against 10 ns they moved this bench's figures by a
* few percent of their limits
.param t_max=20n

* FORCE
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg

* gated IF, 10 kOhm and 1 pF on each pin
Venv env 0 pwl(0 1 {t_off} 1 {t_off+t_ramp} 0 {t_on} 0 {t_on+t_ramp} 1)
Bsp sp 0 v = {vin/2}*v(env)*sin(6.283185307179586*fin*time)
Esn sn 0 sp 0 -1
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
.save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vctrl)
.csparam t_off={t_off} t_on={t_on} t_stop={t_stop} fin={fin}
.tran {t_max} {t_stop} 0 {t_max}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vctrl = v(xdut.vctrl)
linearize v(i_p) v(i_n) v(q_p) v(q_n) vctrl
wrdata relock.dat v(i_p) v(i_n) v(q_p) v(q_n) vctrl
echo t_off $&t_off > relock.par
echo t_on $&t_on >> relock.par
echo t_stop $&t_stop >> relock.par
echo fin $&fin >> relock.par
.endc
.end
