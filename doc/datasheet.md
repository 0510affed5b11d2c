# leiden-iq datasheet

leiden-iq makes differential I and Q signals, 90 degrees apart and equal in amplitude, from one IF
tone of a low-IF receiver. It covers two IF ranges, A (0.8 to 1.2 MHz) and B (1.6 to 2.4 MHz), on
SKY130 at 1.8 V. An RC-CR network of triode VCRs and MIM capacitors splits the input into a
low-pass branch (I) and a high-pass branch (Q). Two level detectors compare the I and Q amplitudes,
and an error amplifier integrates their difference onto the VCR gates, so the RC pole sits on the
input frequency at every corner and no trim is needed. A sequencer clocked by the radio's 16 MHz
clock powers the core up, holds vctrl at a preset while the bias starts, and tells the radio when
the outputs are ready.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in_p, in_n | input | 20 to 100 mV peak differential | IF input, AC coupled on chip (about 10 pF a pin) |
| i_p, i_n | output | 0.86 to 1.12 V DC over the corners | I, the low-pass branch, through a pMOS follower, for 1 pF on each pin |
| q_p, q_n | output | as I | Q, the high-pass branch, leads I by 90 degrees |
| ibias | input | 1 uA into the pin | bias reference |
| pd | input | CMOS, vdd | power-down, active high |
| hold | input | CMOS, vdd | holds vctrl at the preset level, active high |
| range | input | CMOS, vdd | 0 selects range A, 1 selects range B |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog core |

The sequencer (rtl/ctrl.sv) drives pd, hold and range. Its own ports are:

| Port | Direction | Function |
|---|---|---|
| clk | input | 16 MHz from the radio controller |
| rst_n | input | asynchronous reset, active low |
| en | input | enables the quadrature generator |
| range_sel | input | range requested by the radio, changed in the same cycle as the IF |
| pd | output | high while en is low |
| hold | output | high until 160 cycles (10 us) after enable |
| range | output | range_sel, registered |
| ready | output | high from 1024 cycles (64 us) after enable or a range change, low at once on a range change or disable |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C (the five corners below) |
| IF, range A and range B | 0.8 to 1.2 MHz and 1.6 to 2.4 MHz |
| input amplitude | 20 to 100 mV peak differential |
| source | 10 kOhm and 1 pF on each input pin |
| load | 1 pF on each output pin |
| clock | 16 MHz |

The output DC level is the mean of i_p in the irr runs at 2 MHz, 20 mV (CI run). The five corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), both with
high resistor and capacitor values, and ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), both
with low values.

## Key parameters

Each figure is the worst point of its condition at one corner; min and max run over the five
corners, and typ is the tt corner. The source column says what was simulated:

- extracted: the top level in ngspice with the drawn RC-CR network and both level detectors as
  extracted layouts (parasitic capacitance), and the followers, the error amplifier and the bias as
  schematics with estimated wire loads.
- schematic: the block alone as a schematic.
- model: the real-number model of model/leiden_iq.sv in Icarus, with its parameters fitted at the
  same corner by the model bench.

All figures come from one `.ci/run` in a clean clone of 818edc8 with an empty HOME (the CI run),
the flow's and the logic bench's included. The rows of settling, the I/Q error at the ready edge and
bias start-up come from a `.ci/run` made the same way on d2a3eda, the delivered circuit.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| IRR, range A | 0.8, 1.0, 1.2 MHz; 20 and 100 mV | 44.6 | 52.8 | 57.0 | dB | extracted |
| IRR, range B | 1.6, 2.0, 2.4 MHz; 20 and 100 mV | 43.1 | 51.2 | 55.9 | dB | extracted |
| IRR, range centre | 1 and 2 MHz, 20 mV | 61.0 | 65.5 | 69.9 | dB | extracted |
| IRR, range centre | 1 and 2 MHz, 100 mV | | 54.8 | | dB | extracted |
| IRR, model | range centre, 20 mV | 61.2 | 65.0 | 68.4 | dB | model |
| model against transistors | range centre, 20 mV, difference of IRR | 0.27 | 0.45 | 1.49 | dB | model and extracted |
| IRR, model, range B | 1.6, 2.0, 2.4 MHz; 20, 50, 100 mV | | 51.4 | | dB | model |
| settling from enable | top edge of the range, to 0.2 dB, 20 mV | 15.9 | 17.5 | 41.7 | us | extracted |
| settling after a range change | to the bottom edge of the other range and back, 0.2 dB, 20 mV | 10.8 | 14.0 | 39.0 | us | extracted |
| I/Q error at the ready edge | 20 mV | 0.014 | 0.014 | 0.081 | dB | extracted |
| vctrl overshoot | 5% IF step up from the bottom edge, 20 and 100 mV | 0.76 | 0.76 | 16.8 | % | extracted |
| relock after 100 us without IF | tt, 8 mismatch samples, 20 mV | | 43.3 | | us | extracted |
| error amplifier phase margin | unity gain, real load | 83.0 | 89.1 | 94.8 | degrees | schematic |
| error amplifier DC gain | real load | 86.2 | 87.3 | 87.7 | dB | schematic |
| bias start-up | every bias line to 5% after power-down release, 1 uA into ibias | 5.7 | 7.0 | 8.3 | us | schematic |
| supply current | range B, 1.8 V, 27 C | | 46.4 | | uA | extracted |
| detector slope | one detector, 1 MHz, 20, 50 and 100 mV | 48.1 | 95.6 | 112.7 | mV | extracted |
| network phase error | network alone, small signal at equal amplitude, range centre | 0.012 | 0.053 | 0.098 | degrees | extracted |

For the rows that must stay small (settling, start-up, errors, overshoot, phase error) min is the
best corner's worst point and max the worst corner's, and for the others the reverse. Bias start-up
ends within the sequencer's 10 us hold at every corner, and the outputs settle before ready rises
at 64 us.

## Mismatch

The 24 fixed-seed mismatch samples at tt, 2 MHz, range B lock with an IRR of at least 31.3 dB at
50 mV (row irr_mismatch, at least 30 dB) and 26.6 dB at 20 mV (row irr_mismatch_low, at least
30 dB, missed). The samples' I/Q gain errors have a sigma of 2.2% at 50 mV and 3.3% at 20 mV (the
same 24 samples of the CI run), and the README's mismatch budget names each contributor. A user who needs 30 dB at 20 mV at
every part must trim or calibrate the amplitude balance outside the IP.

![Mismatch samples](mismatch.png)

## Current budget

| Block | Current at 1.8 V, 27 C |
|---|---|
| bias | about 3 uA |
| followers | 4 x 5 uA |
| level detectors | 2 x 6 uA |
| error amplifier | 4 uA, with the preset replica off |
| whole core, range B, locked | 46.4 uA (irr bench, CI run) |

The block currents are the design budget; the core's total is the simulated figure.

## Sequencer timing

| Event | Cycles of 16 MHz | Time |
|---|---|---|
| pd falls | first edge that samples en high | |
| hold falls | 160 after enable | 10 us |
| ready rises | 1024 after enable or the last range change | 64 us |
| ready falls | in the cycle in which en falls or range_sel changes | |

ctrl goes through the kit's stock OpenROAD flow with no routing violation, 22.9 ns of setup
slack and 0.23 ns of hold slack over the slow and fast corners with a 5% derate.

## Area

| Block | Area |
|---|---|
| rccr, the RC-CR network with both ranges | 39,067 um2 |
| leveldet, one level detector (two placed) | 24,936 um2 |
| drawn core, rccr and two detectors | 88,939 um2 (0.089 mm2) |

The followers, the error amplifier, the bias block, ctrl and the wiring between the blocks are not
drawn yet.

![RC-CR network layout](rccr_layout.png)

![Level detector layout](leveldet_layout.png)

## Curves

![IRR over frequency](irr.png)

![IRR over input amplitude](irr_amplitude.png)

![vctrl over frequency](vctrl.png)

![Lock from power-down](lock.png)

![Settling across range changes](settle.png)

![Model against the transistors](model.png)

## Limits of what was run

- The followers, the error amplifier and the bias are schematics with estimated wire loads, and the
  wires between the blocks are estimates. The whole core is not drawn, so its area is not known.
- Noise is not simulated. ngspice has no periodic noise analysis and its devices are silent in
  transient, so no output noise or spur figure is given.
- The five corners do not cover every crossing of supply, temperature, process and passives. The
  crossings of crossings/crossings.toml run outside CI (make crossings, doc/crossings.md).
- Mismatch is sampled with 24 fixed seeds at tt only.
- The model carries the network's response at one IF a range, the range centre; away from it, the
  sections are first order. Its detectors are fitted at 20 and 100 mV, so the model sweep between
  them interpolates.
- The model's agreement rests on its phase error, which follows the transistors within 0.005
  degrees at every corner (CI run). Its gain error differs from theirs by -0.033 to +0.023% (tt,
  range B: -0.042% against -0.009%). The fit's front end biases the followers and detectors from
  ideal 1 and 2 uA sources and loads each detector with replicas of the error amplifier's input
  devices rather than the amplifier itself, which is the likely cause; no run has tested that.
- Layout faults beyond the planted ones, ESD, latch-up and ageing are not checked.
