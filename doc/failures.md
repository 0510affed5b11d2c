# Design failures

Each entry is a failure met while building leiden-iq, with its cause and the fix that went in.

## Benches and measurement

- **settle.sp and sweep.sp stopped on `pi` in a `.param` line.** ngspice's numparam has no `pi`, also under the compatibility mode that the sign-off tool sets. The phase constants are written out as 2 pi = 6.283185307179586.
- **An analog clock made settle.sp four times slower.** Each edge of a pulse source cut the time step (58 to 64 s a run). The clock is a digital `d_osc`, with its rising edges on odd multiples of 31.25 ns, so none falls at t = 0 where d_cosim can miss it (16 s a run).
- **d_cosim reported a time reversal and voided the run.** With the default 1 ns output delay an output event fell inside a time step that ngspice had already taken, and Icarus cannot step back. The outputs lag by 20 ns, twice the largest time step.
- **The operating point of settle.sp had pd and hold low.** It is solved before Icarus runs, while every ctrl output reads 0, so the core started powered up with vctrl free. Two digital latches that start at 1 and stay closed while rst_n is low hold pd and hold high until ctrl drives them.
- **The first irr post script would have failed on every run.** It looked for `v(xdut.vctrl)` and `i(vdd)`, but `wrdata` writes the let vectors by their own names, and it negated the supply current a second time. It reads the names as written, and a test checks them against the decks.
- **sweep.sp printed no figure ('RHS invalid').** The deck-level `.meas` results were not vectors that `let` could read in the control section. The averages are measured in the control section, and the steps are composed into one vector for `vecmin`.
- **The leveldet bench loaded the detector with one small gate (60 fF) and read its ripple about 15 times too high (15.2 against 1.0 mV at tt, 100 mV, before the output buffer).** The error amplifier's input pair is about 5 pF. The bench loads each output with four 42/20 lvt devices, as in the error amplifier.
- **The first settle post script handled one range change.** It now measures the enable and both range changes, and range_us is the slower change.
- **The planted error amplifier fault stopped applying when Cc went from 80 to 76 um a side.** Its patch named the old size in its context. It was written again against the circuit; with it applied, erramp_ac reads 13.7 to 25.8 degrees of phase margin over the five corners.
- **A time step scaled to 83 points a cycle at every IF moved the ideal network's IRR by 0.4 dB** (tests/cases/ideal_rccr.sp at 0.8 MHz with a 1% gain error and 15 ns steps: 45.6 dB against 46.0 by the formula). It would have cut range A's irr runs to a third of their steps. The irr bench keeps 5 ns at every IF.
- **The irr post script could not time the strongest loops.** Fitting ln|e| from half to a twentieth of its peak over whole cycles left three cycles at ff_cold, 0.8 MHz, 100 mV, where the loop falls with about 1.5 us, and the post failed the point for every row. The amplitude ratio is read from one-cycle windows that start every quarter cycle.
- **The time constant read 0.36 us at ff_hot, 2.4 MHz, 20 mV, where the loop decays with about 10 us** (signoff sim irr). The preset there lands within 4% of the lock, so the largest error after hold was the detectors' own transient, and a fit from half of it caught that transient. The figure is now the time the error takes to fall from 1% (or half its peak) to a tenth of that, between its last crossings, which also follows the envelope of a loop that rings.
- **A 10 ns step gave a wandering I/Q ratio at ff_cold, 2.4 MHz, 100 mV** (irr, 180 us: the window halves 0.113% apart, IRR 49.8 dB, against 50.2 dB and 0.0001% of wander at 5 ns). At 42 points a cycle the integration error of the large-signal network beats with the IF. The step is now 1/(70 fin), at most 10 ns; a 20 ns step had read 49.6 dB where 5 ns read 64.2 dB at ff_hot, 2.4 MHz, 20 mV.
- **erramp_ac read phase margins of 0 and -1138 degrees at the cold corners.** ngspice's Sparse solver lost the loop gain against the bench's 1e12 H and 1 F loop break (tens of dB of scatter above 1 kHz at ff_cold). KLU solves the same deck cleanly; the noise bench, which KLU cannot run, has no such break.
- **bias_startup read 2.7 us while the detectors' tails came up after 10.6 to 14.2 us.** The bench measured the current that the bias block sends into the detectors' line, which is constant while the line charges, and it loaded the line with half the detectors' 3840 um2 of gate. At 2 uA the real line takes about 13 us to reach its level, so the detectors were still starting when hold fell, and the loop integrated their transient (29% of amplitude error at ff_hot after hold, against 0.4% from the preset). The bench now carries both detectors' gate and reads the current of a tail unit on the line, and the bias block boosts the line at start-up (Error amplifier and bias).

## Sequencer

- **The logic bench reads 81 failures on ctrl as it stands** (signoff sim of the logic bench). All are hold, in the case that changes range 81 cycles after enable. ctrl keeps hold high until 160 cycles after the range change, where the Sequencing section of the architecture releases it 160 cycles after enable. ctrl restarts one count on enable and on each range change, and drops hold when that count reaches 160, so a range change inside the hold count starts the hold over. Hold now has a count of its own that starts on enable only, and the ready count still restarts on each range change. The bench then reads no failure, and 6 with the planted late ready count.

## Error amplifier and bias

- **The first error amplifier sat at a rail.** The input pair's gates were swapped, so the loop was positive. The gates were swapped back.
- **A strong-inversion nMOS mirror load left no input range below 0.4 to 0.8 V at ff_hot.** It sat at 0.93 V. The load is a weak-inversion lvt mirror with 630 kOhm of poly degeneration, and the pair's bulk is on vdd.
- **The unity-gain frequency jumped past 270 kHz for small changes of Rz.** With the second-stage gm close to the input gm and a poly Rz the usable window was narrow. The second stage is now a copy of the load branch, and Rz is three times its degeneration resistor, so Rz tracks the stage's 1/gm.
- **One wide pMOS gave 1.16 uA where 1.5 uA was wanted.** A single 12/2 device does not scale with its width in the kit's model bins. 4/2 units are repeated.
- **A systematic offset of 0.15 to 0.25 mV.** The second stage at L = 2 did not copy the load at L = 5. The second stage is an exact 6 x 40/5 copy of it.
- **fu fell to 34 kHz at ss_cold.** Regular-Vt hold switches at the input were nearly off at 0.8 V. They are lvt devices.
- **The first hold scheme glitched vctrl by 27 to 100 mV at release.** A 0.5 uA preset had to charge the pair's 5 pF, the preset follower overshot when starved, and switched replica feeds kicked the shared bias node. Hold now ties the output to a full replica of the preset device and the far end of Rz to a replica of the second stage, switched at the gate side with a delayed pull-up, so Cc holds its running charge. The glitch is under 4 mV.
- **The preset came out at 0.81 V at tt.** The characterisation deck summed the current of two replica devices. The replica is a single device at 2 uA.
- **startup.sp failed with error lines when a current did not overshoot.** A band-exit measure has nothing to find then. The bench computes the last exit from the 5% band from the vectors.
- **The tuning map's first loop locked with -1.12% of gain error at tt, 2 MHz, 50 mV.** The tail had become a PTAT 0.15 uA while the second stage kept its fixed 1.5 uA, so n1 sat well away from da and the first stage carried a systematic offset. The second stage now runs at a fixed ratio of density to the load's (below).
- **The PTAT start-up's weak pMOS (pfet_01v8 w=0.42 l=20) stopped ngspice at ss** with a non-positive Pclm in its model bin. The weak sources are lvt w=0.5 l=20.
- **The detectors' line boost leaked 0.46 uA at ff_hot once off.** Its switch was an lvt pMOS at l=0.35, which conducts that much with no gate drive at ff_hot. The switch is a regular-Vt pMOS at l=0.5.
- **The first hold of the map left vctrl moving by 2% at the end of hold and glitched at release.** One copy of the map's nMOS at 0.14 uA held vint against Cc with about 270 kOhm, and n1 followed nz through Rz with 10 pF of second-stage gate. Hold ties vint to four copies at four times the preset current and ties n1 to the second-stage replica as well.
- **The R noise bench read 0.45 to 0.65% rms against 0.1%** (noise, every corner, with the detector slope at 37 mV per neper). The PTAT core carried 83% of the noise power: above the loop's crossover vint follows the second stage's relative current noise, and the map turns it almost one for one into ln R. Attempts, each run on the noise bench:
  - A 1 MOhm and 17 pF filter on the second stage's bias took the figure to 0.12 to 0.14%, but its 17 pF, charged by the 0.2 uA PTAT line, took about 60 us to start, and the loop at ff_hot overshot to 1.1 V of vctrl after hold.
  - Without the second stage's degeneration the stage's 1/gm2 is smaller (0.18 to 0.17%), but the density of the undegenerated stage no longer matched the load, and the offset rose to 0.21 mV; doubling the stage's current with a degenerated stage brought the noise back to 0.15%, since degeneration multiplies the bias noise at vint.
  - The fix: the second stage runs at 1 uA from a strong-inversion copy of the reference, away from the PTAT core, through two load units with no degeneration, at the density that matches the load's PTAT drop (offset 0.005 to 0.13 mV over the corners, erramp_ac); the map's mirror is 1:1; and vctrl carries 2 pF, since the map's own noise in ln R falls as the square root of that capacitance. With each corner's smallest detector slope the figure is 0.066 to 0.091%.
- **The error amplifier's Cc returned to n1 no longer fails its phase margin** (erramp_ac on a patched copy: 74 to 82 degrees). With 1 uA in an undegenerated second stage its right-half-plane zero sits near 380 kHz, far above the 25 kHz unity-gain frequency. The planted fault is now a slip of the same kind that the row catches: Cc drawn at 7.6 um a side (-55 to 16 degrees).

## Level detector

- **D spread 4.6 times (33 to 152 mV per neper) with one rectifier on a gain-12 stage.** One set of unbalanced pairs is log-like over about 2 nepers, while the amplitude range and the temperature drift of gain over n Ut need about 2.5. A second rectifier set on the low-gain first stage (successive detection) holds the spread to 2.1 times.
- **Gain-stage poles at 3.3 to 4.4 MHz and the output at 0.178 V at ff_cold, 20 mV.** Rectifier gate capacitance sat on 800 kOhm loads. The stages have small differential loads with a shared common-mode resistor.
- **D of 34.5 mV at ff_hot, 20 mV, with one cascade.** Two weak-inversion stages made the gain vary about 2.5 times over the corners. The second stage's gain was raised.
- **The output pole moved from 200 to 500 kHz with the bias point.** pfet_01v8 MOS caps sat near threshold. The filter cap is MIM.
- **The output pole fell to about 200 kHz** with 1.5 MOhm against the error amplifier's gate. A 1:2 mirror drives 790 kOhm.
- **The second rectifier's small device reached -0.07 V of Vds at ss_cold, 100 mV.** The pMOS diode's Vsg and the degeneration drop left no room. Both stages' common mode was lowered and the diode widened.
- **6.3 mV sigma of output mismatch (5.3% of amplitude).** The lvt mirror and short tails dominated. Stacked l = 40 tails and a degenerated mirror bring it to 4.4 mV; the rest is open and listed as pending.
- **A w=32 l=8 mirror put the rs pole at 85 kHz.** Its gate capacitance sat against the degenerated diode. The mirror went back to w=8 l=8.
- **'could not find a valid modelname' at l = 48.** The nfet_01v8 bins end at l = 20. Long devices are stacks.

## Loop

- **The loop rang at tt.** After hold fell, the amplitude error crossed zero every 10 us and decayed by about a third each half period (about 40 degrees of margin). The error amplifier's input pair, sized for 0.3 mV of offset, loads each detector with about 5 pF, and against 790 kOhm that made a pole near 40 kHz inside a loop that crosses over at 40 to 60 kHz. Each detector now drives its output through a 1 uA nMOS follower, which puts that pole near 800 kHz; a diode under the load resistor keeps the output in the error amplifier's input window. In the settle bench at tt the loop then settles in 6 to 14 us with no ringing.
- **irr_mismatch read 13.4 dB worst of 24 samples against 30 dB** (signoff sim irr at tt, 2 MHz, 50 mV, 24 samples; 19 samples under 30 dB). Each detector took its own bias from a 2/2 pMOS near weak inversion, and its whole output scaled with that current and sat on a pedestal about 3.7 times its slope. The causes and the three attempts that followed are below.
- **The loop overshot 36 to 53% at ff_cold and 16 to 20% at tt, 20 mV** (loopstep, 5% IF step, with the first error amplifier). Tones injected in series with vctrl showed the detectors' response lagging like a delay of 0.4 to 0.5 us with a pole at 210 to 420 kHz, 53 degrees at 200 kHz at ff_cold, 0.8 MHz, 20 mV, and the loop crossed over near 190 kHz there with about 29 degrees of margin. The zero that Rz made gave no lead: the amplifier lagged an integrator at every frequency, by 14 degrees at 200 kHz, while its gain levelled off above 150 kHz. Cc went from 5.4 to 12.8 pF (fu 52 to 81 kHz over the corners), so the strongest loop crosses over below 100 kHz. The overshoot is now at most 11% at every corner.
- **The detectors' 2f ripple reached vctrl at 5.0 mV** (irr, ff_cold, 0.8 MHz, 100 mV), 3.6% of the VCR overdrive. Above its zero the error amplifier's gain levels off near gm1 (Rz - 1/gm2), whatever Cc is, at -15 dB at 1.6 MHz. A 500 kOhm, 1 pF filter in front of the VCR gates, outside the amplifier's feedback, and Rz lowered from 315 to 250 kOhm bring the gain from the detectors to vctrl at 1.6 MHz to -31 to -36 dB over the corners. The ripple there is 0.66 mV, 0.47% of the overdrive.
- **Cc of 10.4 pF gave 23% overshoot at ff_cold, 20 mV**, against 10% at 12.8 pF. The strongest loop sits near the amplifier's level gain, so its margin falls fast with loop gain. A model built from the measured detector response and the amplifier's AC response reads about 7 points above the transistor runs, and it gives 32% at 12.8 pF for 25% more loop gain. That leaves room for a moderate change of the detector slope.
- **The first relock script read a loop held at a rail as relocked within 2 us.** Two mismatch samples ran vctrl to vdd while the IF was off and stayed there with a steady I/Q ratio of -13.6 dB, which is its own final value. The script fails when vctrl ends within 0.3 V of a rail.
- **Relock after the IF gap is slow or missing in most mismatch samples** (relock at tt, 20 mV, 8 samples). With no IF the detectors' zero-signal mismatch (34 mV in range A, sample 1) runs vctrl to a rail, and n1 winds up by about 0.4 V. Unwinding it through the second stage's gate capacitance and Cc takes about 25 us before vctrl moves, about twice as long as with the first 5.4 pF by estimate. Range A relocks in 10 to 82 us in six samples and stays at vdd in two; range B relocks in 14 to 37 us in three, has not settled 110 us after the IF returns in three, and stays at vdd in two. The nominal circuit relocks in 0.7 to 5.8 us at every corner. Matched detectors remove most of the drive to the rail; a clamp on n1 would shorten the unwinding. With the matched detectors of attempt 2 the eight samples relock within 30.5 us in range B and 25.2 us in range A (relock, tt, 20 mV).
- **The weakest loop had not settled at the end of the 150 us irr record** (signoff run of the whole project, irr at ss_hot, 2.4 MHz, range B, 20 mV, extracted core: window halves 0.172% apart, 50.1 and 52.8 dB), and loopstep at ss_hot, 1.6 MHz, 20 mV still moved 1.5 mV in the 5 us before its step. The amplitude error there decays with a single time constant of 30 us: fu D / Vov = 57 kHz x 74 mV per neper x 1.39 per V gives a crossover of 5.9 kHz, where the strongest loop (ff_cold, 0.8 MHz) crosses near 65 kHz. Most of the spread is the VCRs' effective overdrive G / (dG / dvctrl), 0.15 V at ff_cold, 0.8 MHz against 0.71 V at ss_hot, 2.4 MHz, where mobility is lowest and the conductance highest; the detector slope spreads 1.4 times and fu 1.6 times. The preset replica, a diode at 2 uA, also started that loop at 0.80 V against a lock point of 1.11 V, 5.6 dB off, because a diode's overdrive goes as 1 / sqrt(mobility) and the VCR's as 1 / mobility. The preset now runs at 3 uA (0.89 V at ss_hot, 0.78 V at ff_cold, whose loop is ten times faster), which brings the 1.6 MHz loopstep to 1.4% overshoot, and the irr record is 180 us: the same point then reads 59.5 dB with the halves agreeing.
- **With the 3 uA preset, loopstep at ff_hot, 20 mV, was not locked at its step** (CI run: vctrl moved -5.8 mV in range A and -6.0 mV in range B in the 5 us before the step at 50 us). There the preset starts 0.11 V above the lock point at the bottom edge of the range, vctrl first rises for about 6 us after hold falls, and the approach undershoots by 3 mV and creeps back over about 40 us. The step now comes at 80 us, after 68 us of lock; ff_hot then reads 0.88 and 1.17% of overshoot, and the strongest loop (ff_cold) is unchanged at 16.8%.
- **A tail that tracks the VCR overdrive made the error amplifier's offset follow its output.** An lvt follower of out with 865 kOhm under its source, mirrored twice into the tail, gave tail currents that track Vov within 25% over the corners and should have raised the weakest loop about 2.5 times. But the load mirror's diode, with its 630 kOhm degeneration, moves with the tail, while the second stage's current stayed fixed, so the DC gain at the output fell from 87 to 50 dB (erramp_ac, vout 0.8 V), and irr at ss_hot, 2.4 MHz, 20 mV read 2.99% of gain error, 36.5 dB. Scaling the second stage's current with the same follower fed a current controlled by out back into out, positive feedback stronger than the stage's output conductance: the phase margin read -35 to -37 degrees. The fixed tail stays; the loop's spread is open, and a normalised loop (an exponential map from the integrator to vctrl, or a tail current that tracks Vov folded away from the load) is the next design to try.
- **The loop normalised by the tuning map still spanned about 7 times by hand** (loop gain table of the README: D from the leveldet bench at each range edge, 36.6 to 143.9 mV per neper, k = 1 / (2 n Ut) of 12 to 22 per V, fu of the first landing's fixed tail). With the fixed tail the weakest loop (ff_hot, 2.4 MHz, 20 mV) would have sat near 16 us at a strongest loop of 65 kHz. The tail is PTAT, so gm1 = ln 8 / (2 R) no longer falls as 1 / Ut, and D at ff_hot, 2.4 MHz, 20 mV is left where it is (the README says how far it would have to rise).

## Detector matching

The figures of the first two attempts come from a detector pair at equal inputs (two detectors behind real followers, 1 MHz, the error amplifier's input pair as load), with each device's sensitivity taken from a 1 mV gate shift or a 1% resistor change and multiplied by the kit's mismatch sigma. They were run outside the project's benches while designing.

- **Attempt 1, one bias line: still 6.7% sigma of pair amplitude error at 50 mV and 4.5% at 20 mV.** Tying both detectors to one bias line removed the largest term, but the lvt output mirror (3.4% together), the level-shift diode (2.0%) and the lvt buffer (1.5%) were left, and the unbalanced pairs of the first rectifier gave 1.8%, because a pair's offset moves its threshold, and the error it makes is that offset over a threshold of about 75 mV.
- **Attempt 2, the output path rebuilt: 3.1% at 50 mV and 2.5% at 20 mV; with rectifier pairs and tails four times larger, 1.5% and 2.9%.** The load went to vdd with no mirror and no diode, and the buffer became 80 um2 of regular-Vt gate. The rectifier pairs then dominated. Four times their area halved them at 50 mV but cost bandwidth (D fell to 46 mV per neper at ff_hot, 20 mV), and at 20 mV the first gain stage's offset took over (1.4% per mV). With the error amplifier and the network added, 1.5% to 1.6% sigma at 50 mV leaves the worst of 24 fixed seeds at 31 to 33 dB, and about 3% at 20 mV leaves it near 24 dB: no 2 dB of margin over 30 dB at either level. The detectors are chopped.
- **Chopping I against Q alone read 17.5% of error with no mismatch at all.** Detector a went from I to Q at one edge and from Q to I at the next, so one load always took the settling after a +90 degree step and the other after a -90 degree step, and the front end, with its slow second stage and peak-detecting rectifier nodes, settles differently after each. Each detector now steps through I, Q, -I and -Q, so every edge is a +90 degree step for both detectors and both loads.
- **Chopping the detector outputs at the error amplifier would have lost most of the loop gain.** The error would reach the error amplifier modulated at the chopping rate, through the detectors' own output poles near 400 kHz. The rectified currents are exchanged instead, ahead of the load and its poles.
- **With chopping, 8 samples at 20 mV read 19% sigma in the pair at equal inputs.** The followers' own offsets put a few mV of DC between i_p and i_n, at the detector input where the signal is 9 mV, and that offset travels with its channel through every chopper phase. The detector inputs are AC coupled behind the chopper's 1 pF and 1 MOhm, biased from the mean of the four outputs.
- **The chopped pair then kept only 36 mV per neper of differential slope at 20 mV, against 70 to 80 of common slope.** 40% of each phase still carried the previous channel, because the second gain stage settled with about 60 ns (560 kOhm against its rectifier's gates). Eight tail units and 280 kOhm loads, the same gain, bring the differential slope to about 60 mV per neper, so that the buffer's and the error amplifier's offsets, which are outside the chopper, cost under 0.7%.
- **A 1 mV shift of the first pair read 0.7% per mV although chopping should cancel it.** The averages were taken over 8 us, where beats between the chopper's rotation and odd harmonics of the IF had not averaged out; over 60 us the same shift reads 0.01% per mV.
- **The window-halves check of the irr post script failed two mismatch samples that had settled (54.4 and 52.9 dB, 63.7 and 62.6 dB).** Above 50 dB a few hundredths of a percent of chopping wobble is a dB of IRR. The halves are compared by their error vectors, at most 0.1% apart, which near the 35 dB rows is stricter than the 1 dB it replaces (0.43%).
- **Attempt 3, the chopped detectors: 30.2 dB at tt, 0.889 MHz, 100 mV (gain error 6.2%), and settling that missed 100 us at ss_hot.** (signoff sim irr at tt, range 0, fin 0.8889e6, vin 0.1.) Every chopper edge makes both front ends settle after a 90 degree step of their input, 5.33 million times a second, and what each load collects from that settling depends on the IF phase at the edge. The rectified I and Q carry their 2f, 6f and 10f in antiphase, so the load difference aliases them against the edge rate: wherever (4k + 2) times the IF is a multiple of 5.33 MHz (0.889 and 1.067 MHz in range A, 1.6 and 1.778 MHz in range B) the error is DC, and near those IFs vctrl beats (2.4 mV at 0.29 MHz at 0.84 MHz, ff_cold). The settling after each edge also kept the differential slope at 25 to 42 mV per neper at ss_hot, 2.4 MHz, so that the enable settling there ended 0.47 dB off at 111 us even with a faster second stage, and every chopped bench took 2 to 3 times the CPU time (1.75 s against 0.8 s of analysis per us of irr at tt). No chopping rate from 16 MHz avoids both the aliases and the rotation's own odd harmonics across the two ranges. The detectors are static again, with the matching of attempt 2, the AC-coupled inputs, and the larger buffer.

## RC-CR layout

- **The kit's MIM generator refused the 35 um coupling capacitor units.** It stops at 30 um a side. Cc is six 28.5 um units a side, 9.9 pF as before.
- **The schematic read 0.25 to 0.32 degrees of small-signal phase error in range B (rccr_ac, schematic, every corner), where under 0.05 was expected.** The floating LP VCR passes its channel charge from node a to lp, which acts as a negative capacitance of about 8 fF across R; the grounded HP VCR has no such term. A 2.2 um MIM across each LP VCR cancels most of it: the schematic now reads 0.035 degrees at most at tt and 0.081 at most over the corners (range A at ss_hot, where the range switch resistance adds its own lag).
- **The phase depended on which end of a VCR the netlist calls the drain.** The kit's models split the channel charge 40/60 (xpart = 0), and swapping drain and source of the HP units moved the figure by 0.12 degrees. Extraction named the HP units' drain vss where the schematic named it hp, so layout and schematic disagreed before any wire was drawn. The two units of each VCR now name opposite ends their drain, and the layout mirrors the right half of the VCR row, so that extraction names them the same way.
- **LVS found the VCR terminals on the straps unconnected.** Stacked vias were drawn 0.26 um square, under magic's minimum contact for via2 (0.28 um) and via3 (0.32 um), so the GDS had no cuts there. Vias are drawn at each layer's minimum size.
- **LVS found range shorted to vdd.** The gate extension of the range inverter's pFET started below its gate contact and touched both source and drain metal. It starts at the contact.
- **LVS left two C_B units of hp_n without a bottom plate net.** The track for node a in the centre gap was listed for one of its two columns only.
- **DRC: m2 enclosure of via1 at the switch risers, m5 enclosure of via4 at the strap ends, and met4.5a at the dummy capacitors.** The m2 jogs are 0.4 um tall, the straps reach 0.4 um past their via, and each dummy's top plate and bottom plate strip are joined by one m4 rectangle over the whole unit.
- **The extracted network read -0.16 to -0.21 degrees in range B.** The sha tracks ran beside the node a tracks while the sla tracks ran alone, so sha carried about 7 fF more than sla, and in range B both float and load hp and lp through C_A. The LP columns now have a vss track where the HP columns have node a, drawn the same way.
- **The extracted network then read -0.05 to -0.15 degrees at both ranges.** Each top plate's edge coupled about 1 fF to the bottom plates of the next column, which belong to a different net for each branch (lp_p to sha_p, hp_p to sla_n, lp_n to sha_n). A vss track on m3 and m4 in every gap shields them; the extracted figure is now -0.006 to -0.098 degrees over the corners and both ranges.

## Level detector layout

- **DRC: the kit's deck found 55 via.5a, 67 m2.5 and 121 via2.5 errors, and magic its met2.5, via.4a and via2.4a rules.** Every via was drawn at magic's minimum contact size with no metal beyond it, which leaves 0.075 um (via1) and 0.06 um (via2) of enclosure on each side against 0.085 um on two adjacent sides. Each via now has metal pads 0.05 um past it on every side.
- **DRC: LU.2 on 14 rows of the tail array.** The units were two-finger stacks of l = 20, so their middle diffusion sat 20 um from the ring sides and the middle rows 26 um from its top and bottom. The array is two single-finger columns that share a ring side, with the middle node bridged across it on m1, and every diffusion is within 0.6 um of a tap.
- **Extraction put 40 to 48 fF on each gain-stage output, against 5 fF estimated, with 17 fF between g1_p and g1_n and between g2_p and g2_n.** Both stages sat above the tail array, so their lines ran the full height of the spine down to the load tracks, and each p track ran beside its n track. The stages moved to the bottom of the column, next to the load tracks, and a source, supply or quiet line now separates every p from its n. The outputs carry 19 to 36 fF, with 2.6 fF between the sides of stage 2 and 6.5 fF between those of stage 1.
- **LVS, redrawn detector: one finger of the stage 1 pair had a gate net of its own.** The A gates' track started at the left finger and ran to the input capacitors' stubs on the left, away from the right finger. The track starts at the finger away from the gates' line.
- **LVS, redrawn detector: 85 transistors against 77 and eight gates too many on ib.** The unit array was drawn with eight bias diodes where the detector has four. It holds the units in rows of two, now 32 units in 16 rows.
- **Extraction put 7.0 fF between ac_p and ac_n.** Their free ends sat side by side in the middle of the input array, and so did their m3 stubs over 48 um. Each half of the array now has its ac end at the outer edge and its in end at the centre, which leaves 2.8 fF.
- **Extraction put 6.8 fF from g1_n on rs against 2.3 fF from g1_p, and 4.0 fF between hb and g1_p.** rs had g1_n beside it on the spine and g1_p nowhere near, and the quiet lines ib and out ended above the gain stages, so hb faced g1_p and g2_p faced g2_n across empty tracks. rs now runs between g1_p and g1_n (8.8 and 8.5 fF), out between g2_p and g2_n, no two gain-stage runs are neighbours under the arrays, and the quiet lines reach the foot of the spine. g1_p and hb are 0.2 fF apart, and g2_p and g2_n 2.2 fF.
- **The drawn detector with the faster second stage kept 76% of its 1 MHz slope at 2.4 MHz, against 83% on the schematic** (signoff sim leveldet at ff_hot, vin 20 mV: 48.1 and 36.6 mV per neper extracted, 50.3 and 41.5 on the schematic). The wiring on the gain-stage outputs, 44 to 49 fF on g1 and 22 fF on g2, lowers both stages' poles. With those capacitors taken out of the extracted netlist the 2.4 MHz figure is 39.9 mV, and those of g2 alone account for 1.1 mV of it. A spine pitch of 1.2 um in place of 0.8 um took only 3 fF off g1, so the pitch stays. The detector_slope row, taken at 1 MHz, holds with 48.1 mV at its worst, and the loss at 2.4 MHz is open.

## Model

- **The network's AC response could not stand for the transient one.** At tt, range B, with vctrl held at the transistor loop's lock (0.788 V), the AC response read -0.113% of gain error and -0.049 degrees, a 2 mV transient +0.020% and -0.053 degrees, and a 20 mV transient -0.009% and -0.060 degrees, against -0.009% and -0.061 degrees in the irr bench. At ff_cold, range B, the AC phase error at equal amplitude is 0.006 degrees where irr reads 0.036. A model on the AC law alone would read about 86 dB there against 69.9. The kit's charge model at Vds = 0 and the VCRs' large-signal behaviour both enter. The sections now take the AC law for their shape against vctrl and are scaled to the transient of the front end at the lock, at the row's amplitude and at the other end of the amplitude range (model bench, tt and ff_hot: within 0.1 mV of the transistors' lock).
- **The detector law, fitted by least squares over 20 and 100 mV, put the model 9.6 dB under the transistors at ff_hot** (model bench, range B, 20 mV: 61.0 against 70.6 dB, gain error -0.174% against -0.045%). The loop locks where the two detector outputs differ by the error amplifier's offset, tens of microvolts, and a quadratic law in log amplitude misses each detector by more than that at 20 mV, where the slope is 44 mV per neper against 94 at 100 mV. The law now passes exactly through the row's amplitude and its 10% step. Refitted from the same simulations, ff_hot reads 69.5 against 70.6 dB and tt 65.0 against 65.5 dB.
- **Two real poles did not follow the detectors' amplitude step** (ff_hot: 12% past the final value 2.5 us after the step). The fit is held to 25% of the step, and only the model's loop dynamics use these poles.
- **The VCR law missed the AC poles by 5% at ff_cold, range A**, where 0.2 V under the lock (0.667 V) reaches the VCRs' threshold. The law is fitted within 0.15 V of the lock.
- **The error amplifier's AC response is no integrator with a left-half-plane zero** (model bench, tt): above 60 kHz its phase falls to -128 degrees at 316 kHz while its gain levels off, so the fit reads a right-half-plane zero near 480 kHz and a second pole near 1.6 MHz. This is the behaviour of case 15 of the design review, which the loop step figures already carry.
- **With the tuning map in the loop the error amplifier's phase falls faster than one zero and one pole follow** (model bench, tt: -106 degrees at 100 kHz, -166 degrees at 316 kHz, and past -270 degrees near 1 MHz while the gain stays near 0.1). Fitted up to 1 MHz, the form leaves a residual of 0.82 (neper or radian) at best. It is fitted up to 160 kHz, past the strongest loop's crossover, and reads -95.1 degrees at 25 kHz against -92.4.
- **Sine fits over windows in which node a's DC still drifts leaked the drift into the amplitudes** (model bench, tt, range A, 20 mV: the I/Q amplitude ratio swung by 4.6e-4 between 2 us windows half a cycle apart, and the detectors' law with it by 25 uV). The fits of the front-end record carry a ramp beside the offset, which leaves 1.2e-5, and the network's response then settles within 1e-5 in 2 us.
- **A sudden 10% step of the input set the two detectors ringing apart** (model bench, tt, range B: their difference, corrected for the I/Q amplitude ratio, swung from +19 to -27 uV over the 6 us after the step). The step lands on I and Q at phases 90 degrees apart. Raised-cosine ramps of 2 us leave the difference within 0.3 uV from 4.5 us after the ramp.
- **The front end's detectors did not read as in the closed loop** (tt, range B, 20 mV). Held at the transistors' lock by an ideal source on vctrl (0.78827 V), the open front end read det_i - det_q = +15.9 uV at ln(A_Q/A_I) = -4.2e-5, steady from 15 to 57 us, where the irr bench, with probes on the detectors' outputs, read -8.8 uV at -6.9e-5. The detectors' slope (0.105 V per neper) cannot join the two. The bias block in place of the ideal currents, and the error amplifier and the map in place of the input-pair load, each moved the open figure by about 1 uV. The ideal source was the cause: it shorts the signal that the VCR gates couple onto vctrl, 0.036 mV at the IF in the closed loop, which moves R at the IF. With the map holding vctrl from a fixed vint, the open front end reads -7.0 uV at -5.9e-5, within 1 uV of the closed loop once both are taken to equal amplitudes, and the model's gain error at tt, range B went from -0.031% to -0.013% against the transistors' -0.007%. The front-end transient now runs with the map on vctrl.
- **The model's 2f ripple on vctrl ran in antiphase with the transistors'** (tt, range A, 20 mV: 0.100 mV at -66 degrees against 0.086 mV at +92 degrees). The detectors' ripple agrees within 18 degrees, but the error amplifier's fit and the map's one pole gave about -250 degrees at 2 MHz where the blocks' AC reads -324 degrees for the error amplifier and 32 degrees more for the map's mirror node than its pole. The ripple moves the transistors' phase error by -0.0075 degrees from the open front end's (-0.0673 against -0.0598), and moved the model's by +0.0072 (-0.0518, and -0.0590 with its second detector pole moved to 20 kHz), which left 2.2 dB between model and transistors at tt and 7.5 dB at ff_cold (75.9 against 68.4 dB, phase error -0.018 against -0.043 degrees). One all-pass section cannot follow the 160 to 260 degrees that the path lacks from 1.6 to 5 MHz, and two at one corner (2.04 MHz at tt) follow it within 12 degrees (6.5 at ff_cold) for 2.8 degrees of lag at 25 kHz. Refitted from the same simulations with them, tt reads 64.59 against 64.60 dB (phase error -0.0671 degrees) and ff_cold 68.08 against 68.41 dB.

## Digital flow

- **The flow stopped in detailed placement with DPL-0039 ('did not match any masters').** The padding hook for the tie cell named the master as a Liberty cell object, `[get_lib_cells */sky130_fd_sc_hd__conb_1]`, while `set_placement_padding -masters` matches master names. The hook names `sky130_fd_sc_hd__conb_1` itself.
- **The first routed flow left 0.089 ns of hold slack under a hold margin of 0.1 ns** (the removal check of rst_n into count[9] at the slow corner). The worst hold slack after global routing read 0.19 ns, on estimated parasitics; the final report, on extracted ones, read 0.10 ns less. The margin is 0.2 ns, and the worst hold slack was then 0.241 ns, into count[10] at the fast corner (0.231 ns once hold had its own count).
