leiden-iq image rejection from power-down

* OPTIONS
* Trapezoidal integration. At ss_hot, 2.4 MHz, 20 mV gear's own error moved IRR by 0.7 dB from 70
* to 140 points a cycle, trap's by 0.3 dB.
.option num_threads=1 reltol=1e-4 method=trap

* PARAMETERS
* vin source amplitude (V peak differential), fin IF (Hz), range 0 for A and 1 for B
.param t_pd=0.5u t_hold=10.5u t_window=10u
* 80 points a cycle, at most 10 ns. The fixed-seed mismatch samples, which the kit marks with
* MC_MM_SWITCH and which are judged near 30 dB, run at 50 points a cycle.
.param t_step={MC_MM_SWITCH > 0.5 ? min(10n, 1/(50*fin)) : min(10n, 1/(80*fin))}
* the time from hold to the fit window is set in the control section, where the corner's
* temperature is known; t_lock_scale stretches it for a check of the settling
.param t_lock_scale=1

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

* R PROBE
* One VCR unit outside the DUT, its gate driven from vctrl through a unity-gain buffer so that it
* loads nothing, and its drain at 10 mV. Its current carries the ripple that vctrl puts on R.
Eprobe gprobe 0 xdut.vctrl 0 1
Vprobe dprobe 0 10m
XMprobe dprobe gprobe 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MEASURE
.save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vctrl) v(xdut.xrccr.na_p) v(xdut.xrccr.na_n) i(vdd)
+ i(vprobe)
.csparam t_pd={t_pd} t_hold={t_hold} t_window={t_window} t_step={t_step}
.csparam t_lock_scale={t_lock_scale} vdd_v={vdd} vin_v={vin}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* RECORD
* Time from hold to the fit window, from the loop's time constant at each point: the typical
* loop settles in 28 us, the cold ones in 48 us at 20 mV and 28 us at 100 mV, the hot ones in
* 78 and 48 us.
let celsius = $temp
if abs(vdd_v - 1.8) < 0.01
  let t_lock = 28e-6
else
  if celsius < 0
    let t_lock = 28e-6
    if vin_v < 0.05
      let t_lock = 48e-6
    end
  else
    let t_lock = 48e-6
    if vin_v < 0.05
      let t_lock = 78e-6
    end
  end
end
let t_stop = t_hold + t_lock_scale*t_lock + t_window
tran $&t_step $&t_stop 0 $&t_step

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
