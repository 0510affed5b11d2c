leiden-iq loop settling after enable and range changes, sequencer in d_cosim

* OPTIONS
* ngspice's default reltol of 1e-3: this bench times the loop to a tenth of a dB, and 1e-4 took
* 1.6 times the CPU for a few tenths of a microsecond of settling
.option num_threads=1 reltol=1e-3 method=gear

* PARAMETERS
* vin source amplitude (V peak differential), range the starting range (0 for A, 1 for B)
* the IF starts at the top edge of the starting range, moves to the bottom edge of the other range
* with range_sel at t_change1 and returns with it at t_change2
.param f_start={1.2e6*(1+range)} f_mid={1.6e6-0.8e6*range}
* 20 ns steps, 20 points a cycle at 2.4 MHz: against 10 ns they moved this bench's figures by a
* few percent of their limits
.param t_max=20n
.param t_reset=0.5u t_enable=1u t_change1=73u t_change2=145u t_stop=217u
* phase at each change, written out because numparam has no pi
.param p1={6.283185307179586*f_start*t_change1} p2={p1+6.283185307179586*f_mid*(t_change2-t_change1)}

* FORCE
Vdd vdd_ip 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg

* phase-continuous IF, 10 kOhm and 1 pF on each pin
Bsp sp 0 v = {vin/2}*sin(time < t_change1 ? 2*pi*f_start*time : time < t_change2 ? p1+2*pi*f_mid*(time-t_change1) : p2+2*pi*f_start*(time-t_change2))
Esn sn 0 sp 0 -1
Rsp sp in_p 10k
Rsn sn in_n 10k
Csp in_p 0 1p
Csn in_n 0 1p

* SEQUENCER
* The clock stays digital, because the edges of an analog clock cut the time step about four
* times over. Its rising edges fall on odd multiples of 31.25 ns, so none falls at t = 0, where
* d_cosim can miss it, or on an input change.
Aclk 0 clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0
Vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
Ven en 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
Vsel range_sel 0 pwl(0 {range*vdd} {t_change1} {range*vdd} {t_change1+1n} {(1-range)*vdd}
+ {t_change2} {(1-range)*vdd} {t_change2+1n} {range*vdd})
Aadc [rst_n en range_sel] [rst_n_d en_d range_sel_d] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* d_cosim takes the module's inputs and outputs in declaration order. The outputs lag by twice
* the longest time step, so that no output event falls inside a step already taken. With
* the default 1 ns, ngspice steps back behind Icarus, which cannot follow (time reversal).
Actrl [clk_d rst_n_d en_d range_sel_d] [pd_d hold_d ~rangeb_d ready_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay={2*t_max}

* The operating point is solved before Icarus has run, while every output of ctrl reads 0. These
* latches start at 1 and stay closed while rst_n is low, so pd and hold are high there as after
* reset. Their inverted outputs feed the kit inverters.
Alpd pd_d rst_n_d null null null pdb_d latch
Alhold hold_d rst_n_d null null null holdb_d latch
.model latch d_dlatch ic=1 data_delay=1p enable_delay=1p rise_delay=1p fall_delay=1p
Adac [pdb_d holdb_d rangeb_d ready_d] [pdb holdb rangeb ready] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* digital pins through kit inverters on their own supply
Xipd pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1
Xihold holdb 0 0 vdig vdig hold sky130_fd_sc_hd__inv_1
Xirange rangeb 0 0 vdig vdig range sky130_fd_sc_hd__inv_1

* loads
Cip i_p 0 1p
Cin i_n 0 1p
Cqp q_p 0 1p
Cqn q_n 0 1p

* DUT
.include $ROOT/circuit/leiden_iq.spice
Xdut in_p in_n i_p i_n q_p q_n ibias pd hold range vdd_ip 0 leiden_iq

* MEASURE
.save v(i_p) v(i_n) v(q_p) v(q_n) v(ready) v(xdut.vctrl)
.csparam t_enable={t_enable} t_change1={t_change1} t_change2={t_change2} t_stop={t_stop}
.csparam f_start={f_start} f_mid={f_mid}
.tran {t_max} {t_stop} 0 {t_max}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vctrl = v(xdut.vctrl)
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(ready) vctrl
wrdata settle.dat v(i_p) v(i_n) v(q_p) v(q_n) v(ready) vctrl
echo t_enable $&t_enable > settle.par
echo t_change1 $&t_change1 >> settle.par
echo t_change2 $&t_change2 >> settle.par
echo t_stop $&t_stop >> settle.par
echo f_start $&f_start >> settle.par
echo f_mid $&f_mid >> settle.par
.endc
.end
