leiden-iq bias start-up from power-down

* OPTIONS
.option num_threads=1 reltol=1e-4 method=gear

* PARAMETERS
.param t_pd=2u t_stop=30u

* FORCE
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vone vone 0 1
Vref vref 0 {vdd}
Iref vref ibias 1u
Rref vref ibias 100meg
Vpdb pdb 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd})
Xipd pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1

* FOLLOWER LOAD
* the shared diode's gate carries the twenty source units of the four followers; one more unit
* into a fixed drain level reads the current that each unit copies
XGf1 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf2 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf3 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf4 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf5 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf6 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf7 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf8 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf9 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf10 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf11 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf12 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf13 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf14 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf15 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf16 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf17 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf18 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf19 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGf20 vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUf uf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmfol uf 0 0.9

* ERROR AMPLIFIER LOAD
* its 4/2 diode and the gate of the tail; one more unit into a fixed drain level reads the current
* that the tail copies
Vmerr derr err 0
XDerr derr derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUerr uerr derr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmetail uerr 0 0.9

* DETECTOR LOAD
* Both detectors hang on ib_det: eight stacks of two 1/20 diode devices and 3840 um2 of gate in
* all. A tail unit of the detectors, its drain at 1 V, reads the current that the detectors' own
* sinks copy once the line has charged.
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
XGdet21 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet22 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet23 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet24 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet25 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet26 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet27 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet28 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet29 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet30 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet31 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet32 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet33 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet34 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet35 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet36 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet37 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet38 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet39 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet40 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet41 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet42 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet43 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdet44 0 ddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUdeta udet ddet nudet 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUdetb nudet ddet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmtail vone udet 0

* SECOND STAGE LOAD
* the error amplifier's lvt 2/8 diode and the gates of its second-stage source and hold replica;
* one more unit into a fixed drain level reads the current that each unit copies
Vmst dst st 0
XDst dst dst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGst1 vdd dst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUst ust dst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmstage ust 0 0.5

* PRESET LOAD
* the tuning map's preset diode, which the map connects during hold
Vmpre pre dpre 0
XDpre dpre dpre 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DUT
Xdut ibias pd vdd 0 vbf err st det pre bias

* ANALYSIS
.save i(vmfol) i(vmerr) i(vmetail) i(vmst) i(vmstage) i(vmdet) i(vmtail) i(vmpre) v(ibias) v(pd)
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
foreach name vmfol vmerr vmetail vmst vmstage vmdet vmtail vmpre
  meas tran fin_$name avg i($name) from=26u to=30u
  meas tran early_$name avg i($name) from=22u to=24u
  let f = fin_$name
  let drift = abs(early_$name - f)/abs(f)
  if abs(f) < 0.05e-6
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
  let tu = (t_last - t_pd)*1e6
  echo "$name final $&fu uA, within 5% from $&tu us"
end
if bad = 0
  let start_us = (start - t_pd)*1e6
  echo "start_us = $&start_us"
end
.endc
.end
