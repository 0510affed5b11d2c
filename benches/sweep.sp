leiden-iq control voltage over a frequency sweep

* OPTIONS
* ngspice's default reltol of 1e-3: this bench times the loop to a tenth of a dB, and 1e-4 took
* 1.6 times the CPU for a few tenths of a microsecond of settling
.option num_threads=1 reltol=1e-3 method=gear

* PARAMETERS
* five IF steps across the range, the first held 60 us to lock, the others 40 us each, four
* time constants of the weakest loop at 50 mV
.param fa={0.8e6*(1+range)} fstep={0.1e6*(1+range)}
.param f0={fa} f1={fa+fstep} f2={fa+2*fstep} f3={fa+3*fstep} f4={fa+4*fstep}
.param t1=60u t2=100u t3=140u t4=180u t_stop=220u
.param p1={6.283185307179586*f0*t1} p2={p1+6.283185307179586*f1*(t2-t1)} p3={p2+6.283185307179586*f2*(t3-t2)} p4={p3+6.283185307179586*f3*(t4-t3)}
.param t_pd=2u t_hold=12u
* 20 ns steps, 20 points a cycle at 2.4 MHz: against 10 ns they moved this bench's figures by a
* few percent of their limits
.param t_max=20n

* FORCE
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg

* phase-continuous stepped sine, 10 kOhm and 1 pF on each pin
Bsp sp 0 v = {vin/2}*sin(time < t1 ? 6.283185307179586*f0*time : time < t2 ? p1+6.283185307179586*f1*(time-t1) : time < t3 ? p2+6.283185307179586*f2*(time-t2) : time < t4 ? p3+6.283185307179586*f3*(time-t3) : p4+6.283185307179586*f4*(time-t4))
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
* vctrl averaged over the last 10 us of each step
.save v(xdut.vctrl)
.tran {t_max} {t_stop} 0 {t_max}
.control
run
meas tran vc0 avg v(xdut.vctrl) from=50u to=60u
meas tran vc1 avg v(xdut.vctrl) from=90u to=100u
meas tran vc2 avg v(xdut.vctrl) from=130u to=140u
meas tran vc3 avg v(xdut.vctrl) from=170u to=180u
meas tran vc4 avg v(xdut.vctrl) from=210u to=220u
let d1 = vc1-vc0
let d2 = vc2-vc1
let d3 = vc3-vc2
let d4 = vc4-vc3
compose steps values $&d1 $&d2 $&d3 $&d4
let smin = 1000*vecmin(steps)
echo "vctrl_step_min_mv = $&smin"
.endc
.end
