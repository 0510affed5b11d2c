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
                  | hold             ^ ib_*
   clk, en, range_sel -> ctrl -> pd, hold, range, ready;  ibias, pd -> bias
```

## Results

Every figure below is from ngspice on the schematic (nothing is drawn yet), with the kit's devices
and estimated wire loads. They come from the sign-off run of `.ci/run` (`make test`) in a fresh
clone, on the circuits and benches of this commit, which ended SIGNOFF OPEN with the misses of `signoff/pending`. That whole run,
pytest and the planted fault included, took 12 min 47 s on 8 cores. One bench at one corner is
rerun with `make sim`.

| Row | Condition | tt | Worst of five corners | Limit | State |
|---|---|---|---|---|---|
| irr_range_a | 0.8, 1.0, 1.2 MHz; 20 and 100 mV | 54.7 dB | 41.6 dB (ff_cold, 0.8 MHz, 20 mV) | at least 35 dB | met, schematic |
| irr_range_b | 1.6, 2.0, 2.4 MHz; 20 and 100 mV | 51.9 dB | 44.4 dB (ff_cold, 1.6 MHz, 100 mV) | at least 35 dB | met, schematic |
| irr_centre_a_typical | 1.0 MHz, tt | 65.2 dB | | at least 40 dB | met, schematic |
| irr_centre_b_typical | 2.0 MHz, tt | 52.2 dB | | at least 40 dB | met, schematic |
| irr_mismatch | 2.0 MHz, 50 mV, 24 samples, tt | 13.4 dB | | at least 30 dB | missed, pending |
| settle_enable | top edge of each range, 20 mV | 13.4 us | 29.9 us (ss_hot, range B) | at most 100 us | met, schematic |
| settle_range | to the other range and back, 20 mV | 6.6 us | 20.7 us (ss_hot, range B) | at most 100 us | met, schematic |
| erramp_phase_margin | unity gain, real load | 80.7 deg | 72.5 deg (ff_hot) | at least 55 deg | met, schematic |
| bias_startup | pd release | 0.18 us | 0.19 us (ss_hot) | at most 10 us | met, schematic |
| supply_current | range B, 1.8 V, 27 C | 41.6 uA | | at most 50 uA | met, schematic |
| vctrl_monotonic (stretch) | five steps across each range, 50 mV | 29.3 mV | 16.4 mV (ff_cold) | at least 0 | met, schematic |
| model_agreement, model_irr_range_b | | | | | not built, pending |
| logic_bench, logic_reset, flow_* | | | | | not built, pending |
| detector_slope (own) | D at 20, 50, 100 mV, 1 MHz | 114 mV | 82 mV (ff_hot, 20 mV) | at least 30 mV | met, schematic |
| erramp_dc_gain (own) | | 87.3 dB | 86.2 dB (ss_cold) | at least 80 dB | met, schematic |
| ready_error (own) | each ready edge, 20 mV | 0.005 dB | 0.033 dB (ff_cold) | at most 0.2 dB | met, schematic |
| amp_ratio_range_a/b (own) | I/Q ratio p-p in the fit window | 5e-5 dB | 1.3e-4 dB (ss_hot) | at most 0.2 dB | met, schematic |
| settle_range_strong (own) | range B start, 100 mV, through 0.8 MHz | 5.7 us | 12.1 us (ss_hot) | at most 100 us | met, schematic |

Other figures of the same irr runs, over both ranges and both amplitudes: vctrl at lock 0.69 to
0.81 V at tt and 0.62 to 1.00 V over the corners, input factor 0.67 to 0.79, phase error at most
0.29 degrees at tt and 0.92 degrees at ff_cold, 0.8 MHz, and 2f ripple on vctrl at most 3.3 mV peak
at tt and 5.0 mV at ff_cold, 0.8 MHz, 100 mV.

![IRR over frequency](doc/irr.png)
![Lock from power-down](doc/lock.png)
![Settling across range changes](doc/settle.png)

The plots are drawn by `doc/plots.py` from that run (`make plots` draws them from the last
`make test`).

### Loop gain

The loop crosses over at fc = fu D / Vov, where fu is the error amplifier's unity-gain frequency, D
the detector slope and Vov the VCRs' effective overdrive, -1 / (d ln R / d vctrl), at the lock
point. The table takes fu from erramp_ac, D from the leveldet bench at 1 MHz and Vov from a DC sweep
of one VCR device at the lock points of the irr runs, so fc is an estimate from block figures.

| Corner | fu (kHz) | D (mV per neper) | Vov at lock (V) | fc (kHz) |
|---|---|---|---|---|
| tt | 157 | 114 to 165 | 0.23 to 0.36 | 50 to 112 |
| ss_cold | 181 | 127 to 164 | 0.19 to 0.28 | 81 to 157 |
| ss_hot | 137 | 149 to 152 | 0.37 to 0.61 | 33 to 55 |
| ff_cold | 198 | 99 to 140 | 0.14 to 0.20 | 100 to 205 |
| ff_hot | 152 | 82 to 150 | 0.25 to 0.39 | 32 to 92 |

The error amplifier's fu spreads 1.45 times over the corners and is part of the span. The strong
end sits above the plan's 120 kHz, because D is about four times the 30 mV floor that the plan
assumed, and the 2f ripple on vctrl at ff_cold, 0.8 MHz is larger than its 0.5% of Vov. Both are on
the pending list. Each detector drives the error amplifier's 5 pF input pair through a 1 uA
follower, which puts that pole near 800 kHz by estimate from the follower's gm. The settle waveforms at
tt, 20 mV, and ff_cold, 100 mV, show one small overshoot and no ringing, and at every corner the
cycle-by-cycle amplitude ratio stays under 2e-4 dB p-p.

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
| ready | output | high from 1600 cycles (100 us) after enable or a range change, low at once on a range change or disable |

## Running it

The sign-off command `signoff` is a tool that this project needs; it is installed on the build
machine and is not part of the repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Run the main bench (IRR, range B centre, 50 mV) at the typical corner:

    make sim BENCH=irr CORNER=tt AT="range=1 fin=2e6 vin=0.05"

It leaves the mismatch samples out; `SAMPLES=24` runs them.

Run the tests (pytest on the measurement code, then the whole sign-off run):

    make test

`.ci/run` installs what the tests need and runs `make test`.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level leiden_iq.spice |
| rtl/ctrl.sv | the sequencer |
| benches/ | ngspice decks, one a figure group |
| measure/ | sine fit, IRR and settling time, run after the irr and settle decks |
| tests/ | pytest cases for measure/, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration with the project's own rows, and the pending list |
| doc/ | datasheet plots, the design review and the failures log |
