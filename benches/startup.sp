leiden-iq bias start-up from power-down

* OPTIONS
.option num_threads=1 reltol=1e-4 method=gear

* PARAMETERS
.param t_pd=2u t_stop=30u

* FORCE
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg
Vpdb pdb 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd})
Xipd pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1

* FOLLOWER LOADS
* each follower diode carries the gates of its five mirror outputs
Vmfip dfip fip 0
XDfip dfip dfip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfip1 vdd dfip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfip2 vdd dfip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfip3 vdd dfip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfip4 vdd dfip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfip5 vdd dfip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmfin dfin fin 0
XDfin dfin dfin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfin1 vdd dfin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfin2 vdd dfin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfin3 vdd dfin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfin4 vdd dfin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfin5 vdd dfin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmfqp dfqp fqp 0
XDfqp dfqp dfqp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqp1 vdd dfqp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqp2 vdd dfqp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqp3 vdd dfqp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqp4 vdd dfqp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqp5 vdd dfqp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmfqn dfqn fqn 0
XDfqn dfqn dfqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqn1 vdd dfqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqn2 vdd dfqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqn3 vdd dfqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqn4 vdd dfqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfqn5 vdd dfqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ERROR AMPLIFIER LOAD
* two 4/2 diode units and the gates of the 14 mirror units that hang on the node during hold
Vmerr derr err 0
XDerr1 derr derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDerr2 derr derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr1 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr2 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr3 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr4 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr5 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr6 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr7 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr8 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr9 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr10 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr11 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr12 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr13 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGerr14 vdd derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR LOAD
* both detectors hang on ib_det: eight stacks of two 1/20 diode devices, and 1920 um2 of gate in all
Vmdet det ddet 0
XDdet1a ddet ddet sdet1 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet1b sdet1 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet2a ddet ddet sdet2 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet2b sdet2 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet3a ddet ddet sdet3 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet3b sdet3 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet4a ddet ddet sdet4 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet4b sdet4 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet5a ddet ddet sdet5 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet5b sdet5 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet6a ddet ddet sdet6 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet6b sdet6 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet7a ddet ddet sdet7 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet7b sdet7 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet8a ddet ddet sdet8 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDdet8b sdet8 ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGdet1 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet2 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet3 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet4 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet5 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet6 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet7 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet8 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet9 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet10 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet11 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet12 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet13 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet14 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet15 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet16 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet17 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet18 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet19 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet20 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
Xdut ibias pd vdd 0 fip fin fqp fqn err det bias

* ANALYSIS
.save i(vmfip) i(vmfin) i(vmfqp) i(vmfqn) i(vmerr) i(vmdet) v(ibias) v(pd)
.tran 5n {t_stop} 0 20n

* MEASURE
* each current is judged against its mean over the last 4 us; start_us runs from the
* power-down edge to the last sample outside the 5% band
.control
run
let t_pd = 2e-6
let t_end = 30e-6
let start = 0
let bad = 0
foreach name vmfip vmfin vmfqp vmfqn vmerr vmdet
  meas tran fin_$name avg i($name) from=26u to=30u
  meas tran early_$name avg i($name) from=22u to=24u
  let f = fin_$name
  let drift = abs(early_$name - f)/abs(f)
  if abs(f) < 0.5e-6
    echo "ERROR: $name carries $&f A at the end, no start-up figure"
    let bad = 1
  end
  if drift > 0.01
    echo "ERROR: $name still moves by $&drift of its value at the end, no start-up figure"
    let bad = 1
  end
  let outside = (abs(i($name) - f) gt 0.05*abs(f)) * time
  let t_last = maximum(outside)
  if t_last > start
    let start = t_last
  end
  let fu = f*1e6
  echo "$name final $&fu uA"
end
if bad = 0
  let start_us = (start - t_pd)*1e6
  echo "start_us = $&start_us"
end
.endc
.end
