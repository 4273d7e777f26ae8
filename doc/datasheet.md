# Guest-rail datasheet (preliminary)

Capless low-dropout regulator for a sleeping processor domain on SKY130 (sky130A).
1.2 V at 0 to 5 mA from a 1.60 to 1.98 V input, -40 to 105 C, with 200 pF of MIM capacitance
inside as its only output capacitor.

**Status.** Every figure below comes from ngspice with the error amplifier (ea), the
sensing-and-control pair (sac) and the output follower simulated from their extracted layouts
(capacitance only, marked *extracted*), and bias, pass array, divider and output capacitor from
their schematics with estimated wire loads. The Python model is not built. Figures marked *run*
come from the whole `signoff run signoff/guest_rail.toml` (three corners, mismatch where the
configuration asks for it); figures marked *sim* come from `signoff sim signoff/guest_rail.toml
BENCH --corner tt` and name their bench. Only SIGNOFF PASS is signed off, and the project's run
ends SIGNOFF OPEN; signoff/pending lists why.

## Pins

| Pin | Function |
|---|---|
| VIN | input, 1.60 to 1.98 V; supplies every block |
| VSS | ground |
| VOUT | regulated 1.2 V output, 0 to 5 mA; 200 pF inside, no outside capacitor needed |
| EN | enable, CMOS level referred to VIN; low puts every block at zero current and holds the pass gate at VIN |
| VREF | 0.9 V reference from outside; drives MOS gates only |

## Conditions

Corners: tt (1.8 V, 27 C), ss_cold (ss devices, resistors and capacitors high, 1.6 V, -40 C),
ff_hot (ff devices, resistors and capacitors low, 1.98 V, 105 C). VREF = 0.9 V through 10 kOhm,
VIN through 0.5 Ohm.

## Electrical characteristics

All rows are from the same whole run, with ea, sac and follower extracted.

| Parameter | Condition | tt (worst sample where sampled) | Worst over corners | Limit | Source |
|---|---|---|---|---|---|
| Quiescent current | zero load, EN high, settled | 11.64 uA | | at most 30 (stretch 12) | run, iq |
| Output voltage error | 0 and 5 mA, nominal devices | 0.45 % | | at most 3 % | run, vout |
| Output voltage error | 0 and 5 mA, 1.6 and 1.98 V, 20 mismatch samples | | 1.68 % (ff_hot, 1.98 V) | at most 3 % | run, vout |
| Phase margin | 0, 50, 100, 200 uA, 1 mA, 5 mA, 10 mismatch samples | 68.0 deg (0 uA) | 67.9 deg (ff_hot, 0 uA) | at least 45 deg | run, loop |
| Phase margin between | 10, 20, 130, 160, 250, 300, 400, 500, 700 uA, 2 mA, 10 samples | 74.0 deg (250 uA) | 67.5 deg (ff_hot, 250 uA) | at least 45 deg (project's row) | run, loop |
| Gain margin | the sixteen loads above, 10 samples | 14.9 dB (400 uA) | 13.8 dB (ff_hot, 500 uA) | at least 10 dB (project's row) | run, loop |
| Undershoot | 0 to 5 mA in 1 us | 193.6 mV | 197.4 mV (ff_hot) | at most 250 mV | run, step |
| Undershoot, hot | 0 to 5 mA in 1 us, 105 C at each process corner | 207.6 mV (tt devices, 105 C) | 217.1 mV (ss, 105 C) | at most 250 mV (project's row) | run, step |
| Undershoot after wake-up | 0 to 5 mA in 1 us, 30 us after EN rises | 192.7 mV | 245.9 mV (ss_cold) | at most 250 mV (project's row) | run, step_wake |
| Overshoot | 5 mA to 0 in 1 us | 134.4 mV | 138.0 mV (ff_hot) | stretch 120 mV, missed | run, step |
| Ringing | 20 uA probe 1 us after the release | 0.25 % | 0.40 % (ff_hot) | none | run, step |
| Supply rejection | 100 kHz, 5 mA | 25.5 dB | 23.3 dB (ss_cold) | at least 20 dB | run, psrr |
| Supply rejection | 1 kHz, 5 mA | 43.9 dB | 41.7 dB (ss_cold) | none | run, psrr |
| Line transient | VIN 1.6 to 1.98 V and back in 1 us, 0 and 5 mA | 323.9 mV (0 mA), 245.7 mV (5 mA) | 327.6 mV (ss_cold, 0 mA) | stretch 120 mV, missed | run, line |
| Wake-up time | EN rising to within 2 % of final, 1.2 kOhm load | 2.19 us | 4.07 us (ss_cold) | at most 10 us | run, wake |
| Inrush current | during wake-up, 1.2 kOhm load | 1.46 mA | 1.67 mA (ff_hot) | none | run, wake |
| Start-up with VIN | VIN from 0 V in 50 us, EN tied to VIN, 1.2 kOhm | 0.29 % error | 0.44 % (ss_cold) | at most 3 % | run, ramp |
| Fast start-up overshoot | VIN from 0 V in 10 us, EN tied to VIN, zero load | 86.4 mV over 1.2 V | 324.8 mV (ff_hot) | stretch 120 mV, missed | run, ramp_fast |
| Disabled supply current | EN low, 105 C | 0.037 uA | 0.24 uA (ff_hot) | reported | run, off |
| sac threshold | load at half the aux swing | 194.0 uA | 179.0 to 213.6 uA | reported | run, sac |
| Output noise | 100 Hz to 100 kHz, 5 mA | not measured | | stretch 100 uVrms | model not built |
| Area | | not measured | | reported | area bench not built |

The sac moves its tail into the ea near 200 uA of load, not near 100 uA. Moving it to 92 uA cost
20 deg of phase margin at ff_hot (doc/notes/sac_threshold.md).

## Curves

![Load step at tt](plots/step_tt.png)

Load step from zero to 5 mA and back at tt (`make sim`, bench step, ea, sac and follower
extracted). On the rising edge VOUT falls 194 mV, the droop boost pulls the pass gate down, and
VOUT rises about 50 mV over its level before the step for about 0.1 us before the loop settles it.

![Loop gain at tt](plots/loop_tt.png)

Loop gain at VFB at 0, 0.2 and 5 mA, tt, nominal devices (`make sim`, bench loop, ea, sac and
follower extracted). The unity-gain frequency is 40 kHz at zero load, 0.92 MHz at 200 uA and
1.36 MHz at 5 mA, with 69.2, 77.9 and 89.2 deg of phase margin. At
low loads the gain starts at -180 deg: the sac's inner loop puts a right-half-plane pole in the
open loop, and the closed loop is stable (doc/notes/loop_inner_positive.md).

## Operation

The error amplifier (ea) drives the gate of a 101-unit PMOS pass array with Miller compensation
of about 4 pF from GATE to VOUT. One unit of the array is a 1:100 sense device; the sensing and
control pair (sac) compares its current, as a voltage on a res_high_po resistor, with a quarter of
VOUT and moves its 1 uA tail from an output follower, which holds the output pole up at light
load, into the ea's auxiliary tail (up to 4 uA) as the load grows, half-way near 200 uA. A beta-multiplier bias
with start-up serves every block and turns off with EN. A 1 pF capacitor across the top unit of
the feedback divider cancels the pole of the divider with the amplifier's input capacitance, which
otherwise cut the gain margin to 6 dB between 200 and 500 uA (doc/notes/gain_margin.md).

A droop boost in the ea answers fast load steps before the sac moves: a 3.9 pF capacitor couples
VOUT into a weak-inversion PMOS mirror biased from VIN, whose current grows e-fold per 35 mV of
fast droop; a dead zone of 2 keeps its output off at rest. After wake-up it needs about 40 us at
ss_cold to recover full strength, because wake-up lifts its detector node above VIN
(doc/notes/undershoot.md). The step bench waits 55 us after EN; the step_wake bench steps 30 us
after EN.

## Layout

ea, sac and follower are drawn in Magic by the scripts in layout/ and pass DRC (KLayout and
Magic) and LVS in their own configurations (`signoff run signoff/ea.toml`, sac.toml,
follower.toml). Areas are signoff's CELL.area_um2 of those runs, and wiring capacitance is the
extracted total.

| Block | Area | Wiring | Matching |
|---|---|---|---|
| ea | 8158 um2 | 1008 fF | input pair M1/M2 in ABBA halves with end dummies; loads and mirrors M5A M6A M3 M4 M6B M5B symmetric in one row; n3 mirror, tail mirror and droop detector (MB2 in the middle of MB3) each in one row with dummies; MB4 as ten MB1-sized units around the two MB1; MIM capacitors C1 to C3 over the devices |
| sac | 1715 um2 | 112 fF | pair M6/M7 side by side in their own n-wells (bodies on sa and sf), mirrored, with dummy fingers; M1 on the axis between the two columns of ten M3 units; resistor strings side by side |
| follower | 3762 um2 | 127 fF | M20 in the middle of the eight M21 units with end dummies, in one n-well on VOUT; MF1 to MF3 in one row with dummies |

![ea](plots/layout_ea.png)

![sac](plots/layout_sac.png)

![follower](plots/layout_follower.png)

Pictures from `make layout-plots` (scripts/plot_layout.sh); the MIM capacitors cover most of the ea. The pass array, divider and output
capacitor are not drawn.

## Not yet run or built

The model and its phase-margin comparison, output noise, and the area bench. Load steps after
wake-up were simulated only 30 us after EN (the undershoot_wake row). The three stretch rows of
fast transients (line, fast start-up, release overshoot) miss their 10 % band; no fix has been
tried.
