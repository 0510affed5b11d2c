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

RESULTS_TABLE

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
