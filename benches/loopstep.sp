leiden-iq amplitude loop response to a 5% IF step

* OPTIONS
* ngspice's default reltol of 1e-3: this bench times the loop to a tenth of a dB, and 1e-4 took
* 1.6 times the CPU for a few tenths of a microsecond of settling
.option num_threads=1 reltol=1e-3 method=gear

* PARAMETERS
* vin source amplitude (V peak differential), range 0 for A and 1 for B
* the loop locks at the bottom edge of the range and the IF steps up by 5% at t_step, 38 us after
* hold, six time constants of the weakest loop there (ss_hot, 1.6 MHz, 20 mV)
.param f_before={0.8e6*(1+range)} f_after={1.05*f_before}
.param t_pd=2u t_hold=12u t_step=50u t_stop=100u
* 20 ns steps, 20 points a cycle at 2.4 MHz: against 10 ns they moved this bench's figures by a
* few percent of their limits
.param t_max=20n
* phase at the step, written out because numparam has no pi
.param p_step={6.283185307179586*f_before*t_step}

* FORCE
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg

* phase-continuous IF, 10 kOhm and 1 pF on each pin
Bsp sp 0 v = {vin/2}*sin(time < t_step ? 6.283185307179586*f_before*time : p_step+6.283185307179586*f_after*(time-t_step))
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
.csparam t_step={t_step} t_stop={t_stop} f_before={f_before} f_after={f_after}
.tran {t_max} {t_stop} 0 {t_max}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vctrl = v(xdut.vctrl)
linearize v(i_p) v(i_n) v(q_p) v(q_n) vctrl
wrdata loopstep.dat v(i_p) v(i_n) v(q_p) v(q_n) vctrl
echo t_step $&t_step > loopstep.par
echo t_stop $&t_stop >> loopstep.par
echo f_before $&f_before >> loopstep.par
echo f_after $&f_after >> loopstep.par
.endc
.end
