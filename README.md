# leiden-iq

leiden-iq is a self-tuning RC-CR quadrature generator in SKY130 for the low-IF receiver of a
wireless microcontroller. From one IF tone it makes differential I and Q outputs, 90 degrees
apart and equal in amplitude, over two ranges (A: 0.8 to 1.2 MHz, B: 1.6 to 2.4 MHz). An
amplitude-locking loop moves the RC pole onto the input frequency: two level detectors measure the
I and Q amplitudes, and an error amplifier integrates their difference onto the gates of the triode
VCRs. There is no trim.

```
            +--------- rccr ----------+   lp_p/n  +----------+   i_p/n
 in_p/n --->| Cc, Rb   VCR LP, C LP   |---------->| follower |--+-------> out
 10k, 1p    |          C HP, VCR HP   |---------->|  x4      |--|--+----> out
            +-----^-------------^-----+   hp_p/n  +----------+  |  | q_p/n
                  | vctrl       | range                         v  v
            +-----+------+    +------------+          +---------------+
            |  erramp    |<---| leveldet I |<---------| leveldet Q    |
            | integrator |    | gain, rect |  det_i   | gain, rect    |
            +-----^------+    +------------+  det_q   +---------------+
                  | hold             ^ ib_det (one line for both)
   clk, en, range_sel -> ctrl -> pd, hold, range, ready;  ibias, pd -> bias
```

The RC-CR network and both level detectors are drawn in Magic; the followers, the error amplifier
and the bias stay schematics with estimated wire loads. Both detectors hang on one bias line, their
inputs are AC coupled, and each loads its rectifier on vdd directly, so that no mirror or level
shift stands between the rectifier and the error amplifier. A 500 kOhm and 1 pF filter between the
error amplifier and the VCR gates holds the detectors' 2f ripple off vctrl.

## Results

The figures below come from one `.ci/run` in a clean clone of 818edc8, with an empty HOME, on the
8-core build machine (the CI run), unless a line names another run. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the same run's figures as min, typical and max over the
corners, with the pins, conditions and curves. Every bench of
signoff/leiden_iq.toml simulates the extracted layouts of the RC-CR network and both detectors
(parasitic capacitance); the followers, the error amplifier and the bias are schematics, which is
why the sign-off tool calls the rows "met on the schematic". Each row is taken at every one of the
five corners unless its condition says otherwise.

| Row | Condition | Limit | Worst | Where | State |
|---|---|---|---|---|---|
| irr_range_a | 0.8, 1.0, 1.2 MHz; 20 and 100 mV | at least 35 dB | 44.6 dB | ff_cold, 0.8 MHz, 100 mV | met |
| irr_range_b | 1.6, 2.0, 2.4 MHz; 20 and 100 mV | at least 35 dB | 43.1 dB | ff_cold, 1.6 MHz, 100 mV | met |
| irr_centre_a_typical | tt, 1 MHz | at least 40 dB | 55.7 dB | 100 mV | met |
| irr_centre_b_typical | tt, 2 MHz | at least 40 dB | 54.8 dB | 100 mV | met |
| irr_mismatch | tt, 2 MHz, 50 mV, worst of 24 fixed seeds | at least 30 dB | 31.3 dB | sample 16 | met |
| irr_mismatch_low | tt, 2 MHz, 20 mV, worst of 24 fixed seeds | at least 30 dB | 26.6 dB | sample 4 | **missed**, in signoff/pending |
| settle_enable | enable at the top edge of the range, 20 mV, CI run of d2a3eda | at most 100 us | 41.7 us | ss_hot, range B | met |
| settle_range | range change to the bottom edge of the other range and back, 20 mV, CI run of d2a3eda | at most 100 us | 39.0 us | ff_hot, range B, the step back to 2.4 MHz | met |
| settle_range_strong | the same at 100 mV, CI run of d2a3eda | at most 100 us | 18.4 us | ss_hot | met |
| ready_error | I/Q amplitude error at each rising edge of ready, 20 mV, CI run of d2a3eda | at most 0.2 dB | 0.081 dB | ff_hot, range B | met |
| amp_ratio_range_a, _b | cycle-by-cycle I/Q ratio, peak-to-peak in the fit window | at most 0.2 dB | 0.0015, 0.0087 dB | ss_hot, 20 mV | met |
| loop_overshoot | vctrl after a 5% IF step at the bottom edge, 20 and 100 mV | at most 25% | 16.8% | ff_cold, range A, 20 mV | met |
| relock | tt, IF off for 100 us, 20 mV, 8 fixed seeds | at most 100 us | 43.3 us | range B, sample 4 | met |
| erramp_phase_margin | error amplifier with the filter and VCR gates as load | at least 55 degrees | 83.0 degrees | ff_hot | met |
| erramp_dc_gain | the same | at least 80 dB | 86.2 dB | ss_cold | met |
| bias_startup | bias currents within 5% after power-down release, CI run of d2a3eda | at most 10 us | 8.3 us | ss_hot (5.7 us at ff_cold, 7.0 us at tt), within the sequencer's 10 us hold | met |
| supply_current | range B, 1.8 V, 27 C | at most 50 uA | 46.4 uA | 1.6 MHz, 20 mV | met |
| vctrl_monotonic (stretch) | five steps across each range, 50 mV | at least 0 | 17.4 mV | ff_cold, range A | met |
| detector_slope | leveldet alone, extracted, 1 MHz, 20 to 100 mV | at least 30 mV | 48.1 mV | ff_hot, 20 mV | met |
| rccr_phase | rccr alone, extracted, small signal at equal amplitude | at most 0.15 degrees | 0.098 degrees | ss_hot, range A | met |
| model_agreement | model against the transistor irr bench, range centre, 20 mV | at most 3 dB | 1.49 dB | ff_cold, range B | met |
| model_irr_centre | model, tt, range centre, 20 mV | at least 40 dB | 65.0 dB | range B | met |
| model_irr_range_b (stretch) | model, tt, 1.6 to 2.4 MHz, 20 to 100 mV | at least 45 dB | 51.4 dB | | met |
| flow_route | ctrl through the OpenROAD flow, after detailed routing | at most 0 | 0 | | met |
| flow_setup_slack | the same, slow and fast Liberty, 5% derate | at least 0 ns | 22.93 ns | slow corner | met |
| flow_hold_slack | the same | at least 0 ns | 0.231 ns | fast corner | met |
| logic_bench | ctrl around the model at tt in Icarus | at most 0 failures | 0 | | met |
| logic_reset | the same, outputs X or Z at a clock edge | at most 0 | 0 | | met |

Both drawn blocks pass DRC and LVS in their own configurations (signoff/rccr.toml and
signoff/leveldet.toml, SIGNOFF PASS each). The leiden_iq configuration ends SIGNOFF OPEN with 24 of
25 spec items met; irr_mismatch_low is the one on the pending list. The five planted faults are
caught in the same run:

| Fault | Caught by | Figure under the fault |
|---|---|---|
| error amplifier's Cc returned to n1 | erramp_phase_margin | 13.7 to 25.8 degrees |
| one finger of the error amplifier's input pair left out | irr_centre_b_typical (transistors) | 23.3 to 24.0 dB |
| the same | model_irr_centre (model) | 23.6 to 24.2 dB |
| ctrl's ready set from the registered count | logic_bench | 6 failures |
| LP straps of the network's layout run 60 um long | rccr_phase, in signoff/rccr.toml | 0.31 to 0.93 degrees |

![IRR over frequency](doc/irr.png)

![Model against the transistors](doc/model.png)

The plots here and in the datasheet are drawn by `doc/plots.py` from the CI run (`make plots` draws
them from the last `make test`).

### Mismatch budget

The detector pair's contributors at tt, 1 MHz, with the schematic detector (`make budget`: each
device of one detector shifted by 1 mV of gate voltage or 1% of resistance in the leveldet bench,
times the kit's mismatch sigma for that device's size). Each figure is the sigma of one detector's
output scale error in percent of amplitude, that is its output change over D; an offset enters as
offset / D (0.83% per mV at 20 mV, 1.09% per mV at 50 mV), and a scale error as output level / D.
Since both detectors share one bias line, the bias itself adds nothing to the difference between
them. There is no output mirror and no level-shift diode any more: the load sits on vdd.

| Contributor | Devices | 20 mV (D 121 mV, output 0.76 V) | 50 mV (D 91 mV, output 0.65 V) |
|---|---|---|---|
| rectifier pairs on stage 2, small side | w=2.8 l=5.6, 0.85 mV | 0.80% | 0.42% |
| rectifier pairs on stage 1, small side | w=2.8 l=5.6, 0.85 mV | 0.75% | 1.06% |
| rectifier pairs on stage 2, large side | w=11.2 l=2.8, 0.60 mV | 0.56% | 0.30% |
| rectifier pairs on stage 1, large side | w=11.2 l=2.8, 0.60 mV | 0.52% | 0.74% |
| rectifier tails | stacks of four 2/20, 0.53 mV each | 0.17% | 0.35% |
| output load Ro | 13 x 100 um, 0.10% | 0.18% | 0.34% |
| stage 1 pair | 2 x 20/2 a side, 0.38 mV | 0.25% | 0.01% |
| stage 1 loads | 120 um, 0.32% | 0.24% | 0.21% |
| stage 2 loads | 140 um, 0.29% | 0.19% | 0.12% |
| output buffer | 16/20, 0.19 mV | 0.13% | 0.17% |
| stage 1 tail | 8 units of 2 x 1/20 | 0.11% | 0.11% |
| buffer sink | 4 units of 2 x 1/20 | 0.08% | 0.10% |
| stage 2 tail | 16 units of 2 x 1/20 | 0.07% | 0.05% |
| stage 2 pair | 2 x 4/1 a side, 1.19 mV | 0.08% | 0.02% |
| common-mode and input bias resistors, bias units | | under 0.01% | under 0.01% |
| **one detector** | | **1.43%** | **1.52%** |
| **the pair**, times the square root of 2 | | **2.03%** | **2.14%** |
| error amplifier input pair | sampled, erramp_ac at tt with --samples 24: 0.32 mV | 0.27% | 0.35% |
| **I/Q amplitude error, by budget** | | **2.05%** | **2.17%** |
| I/Q amplitude error, sampled | irr at tt, 2 MHz, range B, 24 fixed seeds, CI run | 3.27% | 2.22% |
| I/Q phase error, sampled | the same | 0.40 degrees | 0.40 degrees |

The phase error comes from the network: the VCR units' threshold mismatch (0.5/5 lvt) gives about
0.23 degrees sigma by hand from the kit's sigma and the overdrive at lock, and the MIM ratios about
0.02%; the sampled run reads 0.40 degrees, more than that hand figure explains. At 50 mV the budget and the sampled run agree (2.17% against 2.22%). At 20 mV the sampled
figure is higher than the budget, because the irr run sits at 2 MHz, where D is lower than at the
budget's 1 MHz, and sample 4 (-9.3%) lies 2.9 sigma out.

IRR is about 4 / (gain error^2 + phase error^2), so 30 dB is 6.3% of amplitude error with no phase
error, and 32 dB is 5.0%. The worst of 24 fixed seeds sits about 2.2 sigma out for a median seed set
and up to 2.85 sigma for an unlucky one, so 30 dB needs 2.2 to 2.9% sigma, and 2 dB of margin 1.8
to 2.3%. The static pair, sampled, leaves 2.2% at 50 mV and 3.3% at 20 mV: static matching does not
give 2 dB of margin. At 50 mV irr_mismatch holds with 1.3 dB (31.3 dB, sample 16 at +5.5%), which an
unlucky seed set would not leave; at 20 mV irr_mismatch_low misses. The largest terms are the
unbalanced rectifier pairs, whose offset moves their threshold of about 75 mV; four times their
area halved them but took the second stage's pole under 2.4 MHz (failures log, Detector matching,
attempt 2).

The chopped alternative was built: each detector stepped through I, Q, -I and -Q on a 5.33 MHz
clock divided from 16 MHz, with the rectified currents exchanged ahead of the load and the error
amplifier settled first. It read 30.2 dB at tt, 0.889 MHz, 100 mV with no mismatch at all, because
the rectifiers' 2f, 6f and 10f alias against the chopper's edges wherever (4k + 2) times the IF is a
multiple of 5.33 MHz, and no rate from 16 MHz avoids both those aliases and the rotation's own odd
harmonics across both ranges; each chopped bench took 2 to 3 times the CPU time. It was dropped
before its spurs at the IF plus and minus the chopping frequency were measured, so they are not
stated. irr_mismatch_low stays in signoff/pending with this budget as its reason.

### Loop gain

The loop crosses over at fc = fu D / Vov, where fu is the error amplifier's unity-gain frequency,
D the detector slope and Vov the VCRs' effective overdrive G / (dG / dvctrl) at the lock point. The
table takes fu from erramp_ac and D from the leveldet bench at 1 MHz in the CI run, and Vov from the
vcr_dc bench (`signoff sim crossings/crossings.toml vcr_dc --at vg=...`) at the vctrl where the CI
run's irr locked at 0.8 MHz (range A, 100 mV) and at 2.4 MHz (range B, 20 mV), so fc is an estimate
from block figures.

| Corner | fu (kHz) | D at 20 and 100 mV (mV per neper) | Vov at 0.8 and 2.4 MHz (V) | fc, strongest and weakest (kHz) |
|---|---|---|---|---|
| tt | 68.0 | 116, 116 | 0.25, 0.39 | 32, 20 |
| ss_cold | 72.7 | 121, 141 | 0.21, 0.33 | 48, 27 |
| ss_hot | 56.8 | 106, 122 | 0.43, 0.72 | 16, 8.3 |
| ff_cold | 88.6 | 107, 107 | 0.14, 0.21 | 68, 47 |
| ff_hot | 69.0 | 48, 93 | 0.26, 0.42 | 25, 8.0 |

The loop spans about 8 times in crossover, mostly through Vov (0.14 to 0.72 V). At the weak end D at
2.4 MHz is lower than at 1 MHz: 74 mV per neper at ss_hot, 20 mV, on the extracted detector (signoff
sim of the leveldet bench at fin 2.4 MHz). The I/Q amplitude error of the irr run at ss_hot, 2.4 MHz,
20 mV decays with a time constant of 30 us (signoff sim of that point, read from its record), a
crossover of 5.3 kHz. That run needs 180 us to settle to the fit's precision, and the enable
settling there takes 87.7 us of the 100 allowed (CI run). The strong end
is held by the overshoot row:

| Corner | range A, 20 mV | range A, 100 mV | range B, 20 mV | range B, 100 mV |
|---|---|---|---|---|
| tt | 0.15% | 0.75% | 0.15% | 0.76% |
| ss_cold | 0.15% | 0.81% | 0.15% | 0.97% |
| ss_hot | 0.91% | 0.85% | 1.36% | 0.99% |
| ff_cold | 16.8% | 14.8% | 14.1% | 12.4% |
| ff_hot | 0.88% | 0.87% | 1.17% | 0.80% |

(loop_overshoot, CI run.) The filter and Rz of 250 kOhm hold the detectors' 2f ripple on vctrl to
0.15 mV of amplitude at ff_cold, 0.8 MHz, 100 mV (irr's vctrl_ripple_mv, CI run). The record of that
run shows 0.48 mV peak-to-peak over its last 10 us, with a 4f part of about the same size, 0.35% of
the 0.14 V of Vov there. A loop gain that does not follow
Vov was tried (failures log, Loop) and is open; it is what would let the benches' records shrink.

### Layout

| Block | Script | Area | Checks |
|---|---|---|---|
| rccr, the RC-CR network with both ranges | layout/rccr.tcl | 39,067 um2 | DRC, LVS, rccr_phase |
| leveldet, one level detector (two placed) | layout/leveldet.tcl | 24,936 um2 | DRC, LVS, detector_slope |
| drawn core, rccr and two detectors | | 88,939 um2 (0.089 mm2) | |

The followers, the error amplifier, the bias block and the wiring between the blocks are not drawn,
so the core area of the whole IP is not known yet.

![RC-CR network layout](doc/rccr_layout.png)

![Level detector layout](doc/leveldet_layout.png)

### Digital flow

The sequencer goes through the stock OpenROAD flow scripts of the kit ($FLOW_HOME, platform
sky130hd) with `flow/run.sh`, which runs the flow's `finish` target on flow/config.mk and writes
everything under build/flow (`make flow` runs it alone). Yosys reads rtl/ctrl.sv through its slang
frontend. The flow repairs and times two corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C), with the constraints of flow/ctrl.sdc: the 16 MHz clock, a 5% derate early and late on
cells and nets, and port delays that count from the registers' mean clock arrival once the tree is
built. The inputs come from the radio controller's flops and ready goes to one of them, each with
10% of the period outside ctrl; pd, hold and range go to the analog blocks, which act on them in
continuous time, and must settle within half a period. After the clock tree the SDC is read again
and timing is repaired (setup margin 0.2 ns, hold margin 0.2 ns). The flow bench (`python3 -m
measure.flow`, bench flow of signoff/leiden_iq.toml) runs the script and reads the router's
violation count and its DRC report, and the final report's worst slacks, which must agree with a
report of each corner's worst slack written in the same session.

`signoff sim signoff/leiden_iq.toml flow --out build/flowsim`, run on 2026-12-23 on a machine with
8 cores, the flow on 2 of them, printed the figures below for ctrl with its own hold count (the
flow's corner report, build/flow/reports, gives the slack of each corner):

| Figure | Value | Corner |
|---|---|---|
| route_violations | 0 | |
| setup_slack_ns | 22.927 | slow (fast: 24.098) |
| hold_slack_ns | 0.231 | fast (slow: 0.559) |

The setup figure is set by the half-period budget of the analog outputs, not by a path between
registers.

### CI time

`.ci/run` in a clean clone of 818edc8 with an empty HOME, on the 8-core build machine, timed with
/usr/bin/time: 43.4 min of wall time and 316 min of CPU time (user). The irr runs take 187 min of
it (their run folders' first and last file times summed), 108 runs of 180 us on netlists with the
extracted parasitics, and the model bench 34 min in 10 runs, each with its own irr run. The same
measure for 8cb7048 read 36.6 and 279 min, and for 4d05a88 23.5 and 130 min. The wall time is over
the 30 minutes that CI aims at, and stands in signoff/pending as ci_time.

### Model

model/leiden_iq.sv is a real-number model of the whole loop, stepped every 5 ns in Icarus: the
input coupling factor, the LP and HP sections (bilinear, so that equal poles give exactly 90
degrees at any step), each with its own VCR law against vctrl, the followers' gains, the two
detectors (mean square through their first pole, a log law with slope, pedestal and offset, and
their second pole), the error amplifier (DC gain, unity-gain frequency, a zero and a second pole,
output rails and power-down, then two all-pass sections for the phase of the path to vctrl at
the detectors' 2f ripple) and the tuning map. The map's law is that of its devices. The
exponential device carries I0 exp(vint / n Ut), the mirror puts twice that into the replica, and
the diode-connected replica follows the EKV law I_r = Is ln^2(1 + exp((vctrl - Vt) / (2 nr Ut))),
which sets vctrl. vctrl follows through one pole at the replica's gm over the capacitance on
vctrl, so the pole moves with the operating point. Past the window of its fit the law holds its
value at the nearer edge. Hold sets vint to the map's preset level, and power-down sets vint and
vctrl to 0. The model fits sines at the IF to its own settled outputs as measure/ does for the
transistors.

The model bench (`python3 -m measure.model`, bench model) takes every parameter from block
simulations at the corner that signoff sets:

- An AC sweep of the network with its real followers and detectors at 11 control voltages in
  each range (21 in range B where the sweep runs) gives each branch's VCR law and the lock.
- A DC sweep of the tuning map on eight VCR gates, with the bias block, gives the exponential and
  the replica's law over a window that spans the lock points at both ranges' edges and the preset
  with 50 mV of vctrl to spare. The map's vint at the lock, and the phase of vctrl over vint there
  at 30 kHz, give the capacitance on vctrl.
- One transient of the same front end, with the map holding vctrl at the lock, scales the row
  range's sections to the network's large-signal response and gives each detector's law and pole.
  Its input rises over 2 us to the row's amplitude over 1.1 and then over 2 us to the row's
  amplitude, and where the sweep runs on to the other end of the amplitude range. The network's
  response is extrapolated from three windows after each ramp, and the detectors are read in the
  last of them.
- The other range takes its sections, input factor and followers from the AC law alone, with the
  row's detector law.
- The error amplifier, biased from the bias block's PTAT line and loaded by the map and the VCR
  gates, gives its loop gain up to 160 kHz, its offset and its rails, and with the map in hold the
  preset level of vint. The corner of the two all-pass sections brings the phase of the error
  amplifier and the map from 1.5 to 5 MHz, the detectors' 2f ripple at both ranges, to that of
  their AC sweeps.

The map holds vctrl in the transient because an ideal source there would short the signal that
the VCR gates couple onto vctrl, and that signal moves the detectors' difference by about 20 uV
(failures log, Model). The front-end transient takes the time step of the irr bench's .tran
line. The bench then
simulates the transistor irr bench at the range centre and the row's amplitude, runs the model
over the same record (t_pd, t_hold and t_stop from its irr.par), and prints both IRRs and their
difference (model_agreement). At tt in range B, the run that the stretch row reads, it also runs
the model at 1.6, 2.0 and 2.4 MHz and 20, 50 and 100 mV, writes sweep.csv (which doc/plots.py
reads) and prints the lowest IRR (model_irr_range_b). Each run prints the CPU time of the fit, of
the transistor irr run and of the model runs. The parameters of one run are in model.params of
its folder. `make model-params` runs the bench at tt in both ranges and writes
tests/cases/model_tt.params for the logic bench, with the range A lines from the range A run and
the others from the range B run.

We ran the bench at every corner in both ranges at 20 mV (`signoff sim signoff/leiden_iq.toml
model --corner CORNER --at range=R --at vin=0.02 --samples 0 -j 1`), two runs at a time on an
8-core machine shared with other jobs, each timed with /usr/bin/time:

| Corner | Range | Model IRR | Transistor IRR | Difference | CPU time of the run | of it the irr bench |
|---|---|---|---|---|---|---|
| tt | A | 64.59 dB | 64.60 dB | 0.00 dB | 242 s | 212 s |
| tt | B | 65.43 dB | 65.56 dB | 0.13 dB | 275 s | 211 s |
| ss_cold | A | 61.49 dB | 61.48 dB | 0.01 dB | 257 s | 222 s |
| ss_cold | B | 61.01 dB | 61.11 dB | 0.11 dB | 317 s | 281 s |
| ss_hot | A | 60.78 dB | 60.73 dB | 0.05 dB | 225 s | 193 s |
| ss_hot | B | 61.69 dB | 61.89 dB | 0.20 dB | 230 s | 195 s |
| ff_cold | A | 68.08 dB | 68.41 dB | 0.33 dB | 289 s | 243 s |
| ff_cold | B | 70.22 dB | 70.33 dB | 0.10 dB | 302 s | 246 s |
| ff_hot | A | 63.45 dB | 65.01 dB | 1.56 dB | 234 s | 199 s |
| ff_hot | B | 63.35 dB | 65.25 dB | 1.89 dB | 234 s | 198 s |

model_irr_range_b reads 51.2 dB at tt. At ff_hot the model's gain error is 0.026 to 0.028% more
negative than the transistors', where the detectors' slope is lowest (39 to 44 mV per neper). The
ten runs took 2606 s of user time, 2200 s of it in the irr bench, which runs 180 us of the whole
extracted circuit at 5 ns. The other 406 s are the fit (20 to 42 s a run, about 16 s of it the
front-end transient at tt), the model runs (2.5 to 3.2 s, 27 s with the sweep) and signoff's own
work, about 8 s a run. The fit and the model runs follow the irr bench's time step and record.

The model and the transistors settle to the same vctrl (within 0.5 mV) but do not start alike. In
the transistors vctrl stays at 0 V until about 5 us, overshoots the preset in hold, and after hold
falls the detectors, not yet settled from power-down, differ by tens of millivolts, so vctrl rises
0.1 V and the I/Q amplitude error reaches -27% at tt and -24% at ff_hot, range B (irr bench). The
model has neither and starts from -1.2% and -13%. The decay rates are close: at tt, range B the
model's time constant is 2.6 us from 13.5 to 20.5 us against the transistors' 3.7 us (tau_us of
the irr bench), and at ff_hot, range B 10.9 us against 10.2 us from 20.5 to 40 us. At 60 us the
error is -0.27% in the model and -0.32% in the transistors there.

### Logic bench

The logic bench runs ctrl around the real-number model in Icarus (tests/logic/ctrl_tb.sv), with
the model's parameters fitted at tt (tests/cases/model_tt.params). The IF is a phase-continuous
20 mV sine that moves with range_sel in the same cycle. It starts at the top edge of a range on
enable, where the loop is weakest, and goes to the bottom edge of the other range on a change. A
reference written from the Sequencing section of the architecture predicts pd, hold, range and
ready, and the bench compares them with ctrl at every rising clock edge, before ctrl's flops
update. Enable is the first edge that samples en high, so pd falls there, hold 160 edges later and
ready 1024 edges after enable or the last range change. At every rising edge of ready the bench
fits I and Q over the last two IF cycles and holds their amplitude error to 0.2 dB. Any output that
is X or Z at an edge, during reset or after it, counts as unknown.

| Case | IF |
|---|---|
| reset, with en and range_sel raised before rst_n rises, then enable in range B | 2.4 MHz |
| disable while locked, range change while disabled, enable in range A | 1.2 MHz |
| range change while locked, and another 800 cycles into the ready count | 1.6, then 0.8 MHz |
| enable in range B, range change 81 cycles into the hold count | 2.4, then 0.8 MHz |
| enables of 100 and 1000 cycles, shorter than the hold and the ready count | 1.2 MHz |
| enable and range change in the same cycle | 2.4 MHz |
| reset while locked, released after en has fallen | 2.4 MHz |

The command bench (`python3 -m measure.logic`) compiles ctrl, the model and the testbench into the
run's folder and prints `failures` (row logic_bench) and `unknown_outputs` (row logic_reset). The
testbench's line for each failure goes to the run's log. The bench exits with no figure when
iverilog or vvp fails, the model stops on $fatal, or a count is missing or garbled.

We ran it as `signoff sim signoff/leiden_iq.toml logic --out build/logicsim` on an 8-core
machine, with the parameters that `make model-params` wrote from the model bench with the tuning
map, in 13 s of wall time:

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | at most 0 |
| unknown_outputs | 0 | at most 0 |
| I/Q amplitude error at the five ready edges | 0.0009 to 0.0013 dB | at most 0.2 dB |

Its first run found a fault in ctrl: one count, restarted on enable and on each range change,
timed both hold and ready, so a range change 81 cycles into the hold count kept hold high until
241 cycles after enable (81 failures, all of hold). Hold now has its own count from enable, and the
ready count still restarts on every range change.

The planted fault tests/faults/ctrl_ready_count_late.patch sets ready_q from the registered count
instead of its next value. On a patched copy (signoff sim of the logic bench) the bench reads 6
failures: ready one cycle late at each of the five ready edges, and ready high again for one cycle
after the range change made while locked.

## Signal interface

| Pin | Direction | Function |
|---|---|---|
| in_p, in_n | input | IF input, 20 to 100 mV peak differential from 10 kOhm and 1 pF on each pin, AC coupled on chip |
| i_p, i_n | output | I, the low-pass branch, for 1 pF on each pin |
| q_p, q_n | output | Q, the high-pass branch, leads I by 90 degrees, for 1 pF on each pin |
| ibias | input | 1 uA reference current into the pin |
| pd | input | power-down, active high |
| hold | input | holds vctrl at its preset level, active high |
| range | input | 0 selects range A, 1 selects range B |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer `rtl/ctrl.sv` runs on the radio controller's 16 MHz clock.

| Port | Direction | Function |
|---|---|---|
| clk | input | 16 MHz |
| rst_n | input | asynchronous reset, active low |
| en | input | enables the quadrature generator |
| range_sel | input | range requested by the radio, changed in the same cycle as the IF |
| pd | output | high while en is low |
| hold | output | high until 160 cycles (10 us) after enable |
| range | output | range_sel, registered |
| ready | output | high from 1024 cycles (64 us) after enable or a range change, low at once on a range change or disable |

## Running it

The sign-off command `signoff` is a tool that this project needs; it is installed on the build
machine and is not part of the repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Run the main bench (IRR, range B centre, 50 mV) at the typical corner:

    make sim BENCH=irr CORNER=tt AT="range=1 fin=2e6 vin=0.05"

It leaves the mismatch samples out; `SAMPLES=24` runs them. `make layout` draws the network and the
detector into build/layout/, and every bench of signoff/leiden_iq.toml simulates their extracted
netlists.

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in
signoff/, which fails if any ends in SIGNOFF FAIL):

    make test

`.ci/run` installs what the tests need and runs `make test`. Two longer runs stay outside CI:
`make crossings` writes doc/crossings.md, and `make budget` prints the detector pair's mismatch
budget. `signoff sim crossings/crossings.toml vcr_dc --corner CORNER --at vg=V` prints the VCRs'
effective overdrive at a control voltage, for the loop gain table.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level leiden_iq.spice |
| layout/ | one Magic script a drawn block, and the script that draws the pictures |
| rtl/ctrl.sv | the sequencer |
| model/ | the real-number model of the loop and its IRR testbench |
| flow/ | the OpenROAD flow of the sequencer: its script, configuration, constraints and hooks |
| benches/ | ngspice decks, one a figure group |
| measure/ | sine fit, IRR, settling, loop step, relock, the mismatch budget, the model fit, the logic bench and the flow's figures, run after or as benches |
| tests/ | pytest cases for measure/, their inputs in tests/cases/, the logic testbench in tests/logic/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations with the project's own rows, and the pending list |
| crossings/ | the configuration of the runs outside CI |
| doc/ | the datasheet and its plots, layout pictures, the design review, the failures log and the crossings |
