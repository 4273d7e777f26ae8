# Guest-rail datasheet (preliminary, schematic)

Capless low-dropout regulator for a sleeping processor domain on SKY130 (sky130A).
1.2 V at 0 to 5 mA from a 1.60 to 1.98 V input, -40 to 105 C, with 200 pF of MIM capacitance
inside as its only output capacitor.

**Status.** Every figure below comes from ngspice on the schematic netlists of the seven leaf
cells. Nothing is drawn or extracted yet, and the Python model is not built. Figures marked *run*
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

| Parameter | Condition | tt (worst sample where sampled) | Worst over corners | Limit | Source |
|---|---|---|---|---|---|
| Quiescent current | zero load, EN high, settled | 11.63 uA | | at most 30 (stretch 12) | run, iq |
| Output voltage error | 0 and 5 mA, 1.6 and 1.98 V, 20 mismatch samples | 0.46 % (nominal devices) | 1.96 % (ff_hot, 1.98 V) | at most 3 % | run, vout |
| Phase margin | 0, 50, 100, 200 uA, 1 mA, 5 mA, 10 mismatch samples | 66.4 deg (200 uA) | 62.0 deg (ff_hot, 200 uA) | at least 45 deg | run, loop |
| Gain margin | as above | 6.4 dB (200 uA) | 6.3 dB (ff_hot, 200 uA) | none | run, loop |
| Unity-gain frequency | nominal devices | 42 kHz at 0, 0.92 MHz at 200 uA, 1.36 MHz at 5 mA | | none | sim, loop |
| Undershoot | 0 to 5 mA in 1 us | 175.2 mV | 182.3 mV (ff_hot) | at most 250 mV | run, step |
| Undershoot, hot | 0 to 5 mA in 1 us, 105 C at each process corner | 194.7 mV (tt devices, 105 C) | 204.6 mV (ss, 105 C) | at most 250 mV (project's row) | run, step |
| Undershoot after wake-up | 0 to 5 mA in 1 us, 30 us after EN rises | 174.8 mV | 246.7 mV (ss_cold) | at most 250 mV (project's row) | run, step_wake |
| Overshoot | 5 mA to 0 in 1 us | 137.8 mV | 141.0 mV (ff_hot) | none | run, step |
| Ringing | 20 uA probe 1 us after the release | 0.24 % | 0.39 % (ff_hot) | none | run, step |
| Supply rejection | 100 kHz, 5 mA | 26.0 dB | 23.7 dB (ss_cold) | at least 20 dB | run, psrr |
| Supply rejection | 1 kHz, 5 mA | 43.9 dB | 41.8 dB (ss_cold) | none | run, psrr |
| Wake-up time | EN rising to within 2 % of final, 1.2 kOhm load | 2.00 us | 3.71 us (ss_cold) | at most 10 us | run, wake |
| Inrush current | during wake-up, 1.2 kOhm load | 1.51 mA | 1.74 mA (ff_hot) | none | run, wake |
| Start-up with VIN | VIN from 0 V in 50 us, EN tied to VIN, 1.2 kOhm | 0.29 % error | 0.44 % (ss_cold) | at most 3 % | run, ramp |
| Disabled supply current | EN low, 105 C | 0.037 uA | 0.24 uA (ff_hot) | reported | run, off |
| sac threshold | load at half the aux swing | 193.9 uA | 178.9 to 213.4 uA | reported | run, sac |
| Output noise | 100 Hz to 100 kHz, 5 mA | not measured | | stretch 100 uVrms | model not built |
| Area | | not measured | | reported | not drawn |

## Curves

![Load step at tt](plots/step_tt.png)

Load step from zero to 5 mA and back at tt (`make sim`, bench step, schematic). On the rising
edge VOUT falls 175 mV, the droop boost pulls the pass gate down, and VOUT rises about 80 mV over
1.2 V for about 0.2 us before the loop settles it.

![Loop gain at tt](plots/loop_tt.png)

Loop gain at VFB at 0, 0.2 and 5 mA, tt, nominal devices (`make sim`, bench loop, schematic). At
low loads the gain starts at -180 deg: the sac's inner loop puts a right-half-plane pole in the
open loop, and the closed loop is stable (doc/notes/loop_inner_positive.md).

## Operation

The error amplifier (ea) drives the gate of a 101-unit PMOS pass array with Miller compensation
of about 4 pF from GATE to VOUT. One unit of the array is a 1:100 sense device; the sensing and
control pair (sac) compares its current, as a voltage on a res_high_po resistor, with a quarter of
VOUT and moves its 1 uA tail from an output follower, which holds the output pole up at light
load, into the ea's auxiliary tail (up to 4 uA) as the load grows, half-way near 200 uA. A beta-multiplier bias
with start-up serves every block and turns off with EN.

A droop boost in the ea answers fast load steps before the sac moves: a 3.9 pF capacitor couples
VOUT into a weak-inversion PMOS mirror biased from VIN, whose current grows e-fold per 35 mV of
fast droop; a dead zone of 2 keeps its output off at rest. After wake-up it needs about 40 us at
ss_cold to recover full strength, because wake-up lifts its detector node above VIN
(doc/notes/undershoot.md). The step bench waits 55 us after EN; the step_wake bench steps 30 us
after EN.

## Not yet run or built

The model and its phase-margin comparison, output noise, the layout and everything extracted,
and the recorded load sweep between 100 and 500 uA. The corner crossings ran for the block
benches and for step and vout only (doc/crossings.md). Load steps after wake-up were simulated
only 30 us after EN (the undershoot_wake row).
