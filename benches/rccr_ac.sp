leiden-iq RC-CR network phase error at equal amplitude

* OPTIONS
.option num_threads=1

* PARAMETERS
* range 0 for A and 1 for B; the bisection works at the centre of the range
.param fc={1e6*(1+range)}

* FORCE
Vdd vdd 0 {vdd}
Vrange range 0 {range*vdd}
Vctrl vctrl 0 0.7

* source: 10 kOhm and 1 pF on each pin, driven differentially
Vsp sp 0 dc 0 ac 0.5 0
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp in_p 10k
Rsn sn in_n 10k
Csp in_p 0 1p
Csn in_n 0 1p

* loads: the four followers on one reference diode at 1 uA, as in the bias block, each driving 1 pF
.include $ROOT/circuit/follower.spice
Xfip lp_p i_p vbf vdd 0 follower
Xfin lp_n i_n vbf vdd 0 follower
Xfqp hp_p q_p vbf vdd 0 follower
Xfqn hp_n q_n vbf vdd 0 follower
XDf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibf vbf 0 1u
Cip i_p 0 1p
Cin i_n 0 1p
Cqp q_p 0 1p
Cqn q_n 0 1p

* DUT
Xdut in_p in_n lp_p lp_n hp_p hp_n vctrl range vdd 0 rccr

* ANALYSIS
.save v(lp_p) v(lp_n) v(hp_p) v(hp_n) v(vdd)
.ac lin 1 {fc} {fc}

* MEASURE
* HP over LP is w R C, so it falls as vctrl lowers R. Each run opens a new plot, so the bracket is
* kept in shell variables, whose six digits stop the halving near 1 uV after 20 steps.
.control
op
let vsupply = v(vdd)
set vlow = 0.2
set vhigh = "$&vsupply"

alter vctrl dc = $vlow
run
let ratio = mag((v(hp_p)-v(hp_n))/(v(lp_p)-v(lp_n)))
set lowratio = "$&ratio"
alter vctrl dc = $vhigh
run
let ratio = mag((v(hp_p)-v(hp_n))/(v(lp_p)-v(lp_n)))
set highratio = "$&ratio"
echo "hp/lp at vctrl $vlow V: $lowratio, at $vhigh V: $highratio"

if $lowratio > 1 and $highratio < 1
  set step = 0
  while $step < 20
    let middle = ($vlow + $vhigh)/2
    set vmid = "$&middle"
    alter vctrl dc = $vmid
    run
    let ratio = mag((v(hp_p)-v(hp_n))/(v(lp_p)-v(lp_n)))
    if ratio > 1
      set vlow = $vmid
    else
      set vhigh = $vmid
    end
    let next = $step + 1
    set step = "$&next"
  end
  let middle = ($vlow + $vhigh)/2
  set vmid = "$&middle"
  alter vctrl dc = $vmid
  run
  let vctrl_v = $vmid
  let quotient = (v(hp_p)-v(hp_n))/(v(lp_p)-v(lp_n))
  let gain_error_pct = 100*(mag(quotient) - 1)
  let phase_error_deg = abs(180/PI*ph(quotient) - 90)
  echo "gain_error_pct = $&gain_error_pct"
  echo "vctrl_v = $&vctrl_v"
  echo "phase_error_deg = $&phase_error_deg"
else
  echo "bisection does not bracket equal amplitude: no figure"
end
.endc
.end
