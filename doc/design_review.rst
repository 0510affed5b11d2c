Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete cases through it by hand
from the kit's model parameters, without simulation, and reported only faults that they could show.
The plan was then fixed. A second reading of the plan and the specification added cases 11 to 13,
and a review of the whole first landing added cases 14 to 21. The fifth column names the bench or
row of the configurations in signoff/ that covers each finding, and the state column says whether
that coverage runs today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - A bare unbalanced pair squares inputs below n Ut. At 20 mV its input is about 10 mV, so a
       0.1 mV offset gives an amplitude error of 1.5 to 6% (30 to 37.6 dB at tt, 1 MHz).
     - serious
     - Each detector has a matched gain stage ahead of its rectifier. The detector is specified by
       its slope D, at least 30 mV per neper at every corner. Error amplifier A0 at least 80 dB and
       0.3 mV sigma of input offset.
     - leveldet bench (d_mv at 20, 50 and 100 mV), row detector_slope; irr_centre_a_typical,
       irr_centre_b_typical and irr_range_a/b at 20 mV
     - runs
   * - 2
     - Loop gain spreads 50 to 150 times over amplitude, overdrive and temperature, so no single
       crossover is both fast enough at ss_hot, 2.4 MHz, 20 mV and stable at ff_cold, 0.8 MHz,
       100 mV.
     - serious
     - D held flat within 3 times, crossover 12 to 120 kHz with 45 degrees at the strong end, two
       detector poles at 350 kHz or more, vctrl preset from a replica through hold.
     - settle_enable at the top edge of each range; irr_range_a at ff_cold, 0.8 MHz, 100 mV with
       vctrl_ripple_mv and amp_ratio_pp_db printed; loop-gain table in the README
     - runs
   * - 3
     - A threshold mismatch inside one unbalanced pair moves its output to first order; with 10 to
       100 um2 pairs irr_mismatch falls to 13 to 28 dB.
     - serious
     - The gain stage divides the pair offsets by its gain. Chopping was left for a later mode,
       because the chopped offset integrates into a triangle of tens of millivolts on vctrl.
     - irr_mismatch, 24 fixed-seed samples
     - runs, missed
   * - 4
     - Ready was a blind 100 us timer. At ss_hot, 2.4 MHz, 20 mV the error at cycle 1600 was still
       0.24 to 0.37 dB.
     - serious
     - The loop settles within 85 us. The settle bench runs ctrl in d_cosim and prints the error at
       each ready edge. The radio changes range_sel and the IF in the same cycle.
     - settle bench, row ready_error; logic bench with a range change in the hold and the ready
       count and enables shorter than each, rows logic_bench and logic_reset
     - runs, met
   * - 5
     - An nMOS-input error amplifier loses its first-stage gain at ss_cold, 1.62 V, with detector
       outputs near vdd.
     - serious
     - Detector outputs are ground-referenced inside a pMOS-input window with 100 mV to spare.
     - erramp_ac at every corner, row erramp_dc_gain; irr_range_a/b at ss_cold
     - runs
   * - 6
     - At 3 uA a follower's pole is only 3.3 to 4.3 times above 2.4 MHz.
     - minor
     - 5 uA per follower.
     - irr_range_b at ss_hot and ff_hot, 2.4 MHz
     - runs
   * - 7
     - An input factor of 0.8 needs 19 pF per Cc, and the MIM budget left out the Miller and
       filter caps.
     - minor
     - Input factor at least 0.7 with Cc near 10 pF; Miller and filter caps may be MOS.
     - irr bench prints input_factor
     - runs
   * - 8
     - 2f ripple at ff_cold, 0.8 MHz, 100 mV of 1.2 to 1.6% of Vov; systematic terms added in
       quadrature hid a linear sum of 1.97%.
     - minor
     - Two detector poles; systematic terms summed linearly.
     - irr_range_a at ff_cold, 0.8 MHz, 100 mV, vctrl_ripple_mv
     - runs
   * - 9
     - The settle rows named no input frequency, and with a fixed IF the loop cannot lock in the new
       range.
     - minor
     - Range and IF move together, from the top edge of one range to the bottom edge of the other.
     - settle_enable, settle_range
     - runs
   * - 10
     - The CPU count left out the planted faults.
     - minor
     - Counted; faults aim at short benches.
     - CI time in the README
     - runs
   * - 11
     - The strong-end crossover budget leaves nothing for the spread of the error amplifier's fu,
       which rises at cold. At ff_cold, 0.8 MHz, 100 mV the loop can ring while a 20 us fit
       averages a 0.4 dB amplitude oscillation down to 0.3%, so every row passes.
     - serious
     - fu spread is part of the loop budget. The irr post script prints the cycle-by-cycle I/Q
       amplitude ratio's peak-to-peak over the fit window, and a settle run at 100 mV ends at
       0.8 MHz.
     - rows amp_ratio_range_a, amp_ratio_range_b and settle_range_strong
     - runs
   * - 12
     - irr and settle run the schematic top level, so layout capacitance on hp against lp (40 fF
       more at C_B = 0.8 pF gives 2.5% of phase error) is never seen by the main rows.
     - serious
     - irr.sp and settle.sp instantiate the extracted rccr and leveldet at every corner and fail if
       either is missing; only the mismatch run stays on the schematic.
     - every bench of signoff/leiden_iq.toml on the layouts of rccr and leveldet (parasitics c);
       row rccr_phase of the network's own configuration
     - runs
   * - 13
     - The range-change bench tested only the direction that ends in the faster loop. The reverse
       step, bottom edge of one range to top edge of the other, ends at the highest overdrive.
     - serious
     - The settle bench steps back again after the first change, and range_us is the slower of the
       two directions.
     - settle_range
     - runs
   * - 14
     - The 24 mismatch samples locked with gain errors of -22% to +31% (13.4 dB worst). Each detector
       took its own bias, its whole output scaled with it from a pedestal 3.7 times its slope, and
       lvt mirror, level-shift diode and buffer put their offsets on the output.
     - serious
     - One bias line for both detectors; the load on vdd with no mirror or diode; a 320 um2
       regular-Vt buffer; AC-coupled inputs; rectifier pairs at twice and their tails at four times
       the first area. Chopping was built and dropped (doc/failures.md, attempt 3). The budget is in
       the README: 2.2% sigma of I/Q amplitude error at 50 mV (31.3 dB worst of 24) and 3.3% at
       20 mV remain.
     - irr_mismatch (24 samples, 50 mV); make budget
     - runs; irr_mismatch met
   * - 15
     - Rz above the second stage's 1/gm made the error amplifier an integrator only to a few hundred
       kHz, and the detectors' 2f ripple reached vctrl 2 to 4 times larger than an integrator would
       pass it.
     - serious
     - A 500 kOhm and 1 pF filter in front of the VCR gates, outside the amplifier's feedback; Rz
       lowered to 250 kOhm; Cc set between the strongest and the weakest loop; the preset at 3 uA
       nearer the weakest loop's lock point.
     - loop_overshoot; irr prints vctrl_ripple_mv; erramp_phase_margin with the filter as load
     - runs
   * - 16
     - The loop's margin was read by eye, and a cycle-by-cycle fit can read a 39% overshoot as 25%.
     - moderate
     - A phase-continuous 5% IF step at the bottom edge of each range, 20 and 100 mV, with vctrl
       averaged over each half IF period.
     - loop_overshoot, every corner
     - runs
   * - 17
     - CI took 33.5 min on one machine against 12.8 min quoted, and extraction adds nodes.
     - moderate
     - Wall and CPU time of the whole make test are quoted in the README. Both are above those of
       4d05a88 on the same machine: the weakest loop needs a 180 us irr record, and extraction and
       the new rows add runs.
     - the README's CI line; ci_time in signoff/pending
     - runs; open
   * - 18
     - With only the network drawn, the lp and hp wires to the followers carried no capacitance, and
       a large-signal network figure already read 0.3 degrees on the schematic.
     - moderate
     - A small-signal phase row on the network alone at the equal-amplitude point, at most 0.15
       degrees; equal estimated loads on the four wires to the followers; one VCR unit (0.5/5) in
       the schematic, the layout and the preset replica.
     - rccr_phase in signoff/rccr.toml; the irr rows on the extracted core
     - runs
   * - 19
     - The worst of 24 fixed seeds sits 2.2 to 2.85 sigma out, so 2% sigma passes 30 dB by luck only,
       and the pending reason named the pedestal alone.
     - minor
     - Aim at 1.5% sigma; the reason is written from the budget. The aim is not reached (2.2% at
       50 mV, 3.3% at 20 mV, sampled).
     - the README's mismatch budget; signoff/pending
     - runs; open
   * - 20
     - At 20 mV the same mismatch was worse, and with the IF gone the integrator ran to a rail.
     - serious
     - The matched pair of case 14. Every sample relocks within 43.3 us; the worst of 24 at 20 mV
       reads 26.6 dB.
     - irr_mismatch_low (24 samples, 20 mV) and relock (IF off for 100 us, 8 samples)
     - runs; relock met, irr_mismatch_low open
   * - 21
     - A real-number model stepping LP and HP forward-Euler at 2 ns adds about 0.7 degrees of its
       own at 2 MHz, about 41 dB against the transistors' 52.
     - serious
     - Bilinear LP and HP sections, whose ratio stays purely imaginary at any step. Each branch is
       fitted on its own, so the model carries the network's own phase error.
     - model_agreement at every corner; tests/test_model.py, equal poles at 2 MHz and a 5 ns step
       under 0.005 degrees
     - runs, met (1.49 dB at worst)
