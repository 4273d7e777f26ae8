# Guest-rail datasheet

Capless low-dropout regulator for a sleeping processor domain on SKY130 (sky130A).
1.2 V at 0 to 5 mA from a 1.60 to 1.98 V input, -40 to 105 C, with 200 pF of MIM capacitance
inside as its only output capacitor.

**Status.** Every transistor figure below comes from ngspice with the error amplifier (ea), the
sensing-and-control pair (sac) and the output follower simulated from their extracted layouts
(capacitance only), and bias, pass array, divider and output capacitor from their schematics with
estimated wire loads; the tables call this the extracted core. Figures marked *run* come from the
whole `signoff run signoff/guest_rail.toml` (three corners, mismatch where the configuration asks
for it), which ended SIGNOFF PASS. Figures marked *sim* come from `signoff sim` of one bench and
name it. Figures marked *model* come from the Python model (guest_rail/model.py) in the same
whole run, fed by the blocks' own benches at each corner.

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

All rows are from the same whole run, with the extracted core.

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
| Model against transistors | largest phase-margin difference over the six loads | 0.02 deg | 0.24 deg (ff_hot) | at most 5 deg | run, model |
| Output voltage error, model | systematic offset, divider and finite gain at six loads, plus 3 sigma | 2.03 % | 2.50 % (ff_hot) | at most 3 % (project's row) | model, run |
| Output noise | 100 Hz to 100 kHz, 5 mA | 53.8 uVrms | 54.3 uVrms (ff_hot) | stretch 100 uVrms | model, run |
| Area | drawn boxes and schematic device outlines | 0.145 mm2 | | reported | run, area |

The sac moves its tail into the ea near 200 uA of load, not near 100 uA. Moving it to 92 uA cost
20 deg of phase margin at ff_hot (doc/notes/sac_threshold.md).

## Model

The model (guest_rail/model.py) is a small-signal nodal network of the regulator's own devices.
Each block's operating point is found block by block from DC benches of the blocks alone, and the
block then sits in a bench of its own with its ports held there, from whose .op every device's
gm, gds, gmbs and capacitances are read (guest_rail/model_benches.py). No figure of the whole
regulator's loop run enters the model. The same command then runs the regulator's loop bench at
the six loads, so the two sit side by side in every whole run. The DC chain lands within 0.1 mV
of the whole regulator's operating point on every regulator net at every load and corner (printed
in the model's log).

Phase margin and unity-gain frequency, transistors against model (run, bench model, extracted
core, nominal devices):

| Load | tt | ss_cold | ff_hot | UGF at tt |
|---|---|---|---|---|
| 0 | 69.22 / 69.22 deg | 70.35 / 70.47 deg | 68.99 / 68.76 deg | 40.4 / 40.4 kHz |
| 50 uA | 83.99 / 84.00 deg | 88.67 / 88.70 deg | 78.05 / 77.98 deg | 124 / 124 kHz |
| 100 uA | 82.90 / 82.91 deg | 88.28 / 88.35 deg | 76.75 / 76.70 deg | 310 / 310 kHz |
| 200 uA | 77.92 / 77.94 deg | 83.88 / 83.83 deg | 71.77 / 72.01 deg | 920 / 919 kHz |
| 1 mA | 85.99 / 86.02 deg | 88.77 / 88.80 deg | 82.00 / 81.97 deg | 1.375 / 1.367 MHz |
| 5 mA | 89.23 / 89.24 deg | 91.07 / 91.09 deg | 86.71 / 86.69 deg | 1.360 / 1.319 MHz |

The model lists the poles and zeros below 100 MHz at each load. From 50 to 200 uA at every corner,
and at zero load at tt and ff_hot, the sac's inner loop puts a right-half-plane pole between 60 Hz
and 2 kHz into the opened loop (the closed loop is stable, doc/notes/loop_inner_positive.md).
From 1 mA the sac has moved its whole tail and every pole lies in the left half plane. The feed-forward capacitor of the divider puts a zero at 1.08 MHz
(tt). Beside the network the model prints the textbook estimates, UGF = beta B gm1 / (2 pi Cc) and
p2 = (gm_p + g_out) Cc / (2 pi C_out (Cc + C_G)), whose terms come from the same benches.

DC figures of the model (run, bench model, extracted core, nominal devices unless stated):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ea input offset, systematic, zero load | 4.09 mV | -0.15 mV | 7.87 mV |
| ea input offset, systematic, 5 mA | -3.30 mV | -4.69 mV | -2.62 mV |
| ea input offset, 1 sigma, from the kit's threshold mismatch | 4.71 mV | 4.67 mV | 4.87 mV |
| VOUT, 1 sigma, every device of every block | 6.31 mV | 6.24 mV | 6.52 mV |
| Divider ratio error | 0 % | 0 % | 0 % |
| VOUT from zero load to 5 mA (DC chain) | -9.9 mV | -6.1 mV | -14.0 mV |
| Line regulation, zero load | 11.2 mV/V | 13.0 mV/V | 10.3 mV/V |
| Line regulation, 5 mA | 6.4 mV/V | 8.2 mV/V | 5.8 mV/V |
| Supply rejection at 100 kHz, 5 mA | 25.2 dB | 22.9 dB | 27.2 dB |

The output error row takes, at the load where it is largest, the distance of the DC chain's VOUT
from 1.2 V plus 3 sigma. The mismatch sigma comes from each device's threshold coefficient in the
kit (a threshold shift acts as gm dVt across the device) and each poly resistor's sheet
coefficient, carried to VOUT through the closed loop; the ea contributes almost all of it. The
transistor vout_error row, with 20 samples a supply end, reached 1.68 %. The vout bench's nominal
VOUT falls 9.9 mV from zero load to 5 mA at tt, the same as the chain. The model also integrates
its small-signal output resistance over the six loads (load_regulation_mv, 16.0 mV at tt), which
overstates the fall because the output resistance changes fastest below 50 uA, where the loads
are far apart. The model's supply rejection at 100 kHz is within 0.4 dB of the psrr bench at every corner.

Output noise at 5 mA, 100 Hz to 100 kHz (run, bench model, extracted core): each block's short-circuit noise current at
each port, from its own .noise run with the ports held, is carried to VOUT through the closed loop
and the ports are taken as uncorrelated. The bench's own source resistances (10 kOhm on VREF,
0.5 Ohm on VIN, 1 kOhm on EN) are left out, because they are yours.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| ea (flicker of the input pair and mirrors, mostly) | 49.8 uVrms | 49.7 uVrms | 50.1 uVrms |
| fb_divider (res_high_po thermal noise) | 20.3 uVrms | 19.2 uVrms | 20.8 uVrms |
| bias | 1.9 uVrms | 1.3 uVrms | 2.4 uVrms |
| sac | 0.43 uVrms | 0.29 uVrms | 0.54 uVrms |
| pass array, follower | below 0.04 uVrms | below 0.04 uVrms | below 0.04 uVrms |
| total | 53.8 uVrms | 53.3 uVrms | 54.3 uVrms |

The density is 497 nV per root hertz at 1 kHz (tt).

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

![Model against transistors](plots/model_loop.png)

Phase margin and unity-gain frequency against load at tt, the loop bench against the model
(`make model`, bench model, extracted core). The two agree within 0.02 deg and 3 %.

![Supply rejection](plots/psrr.png)

Supply rejection from VIN to VOUT at zero load and 5 mA, tt (`make plots`, bench psrr, extracted
core). At 5 mA it is 43.9 dB at 1 kHz and 25.5 dB at 100 kHz and crosses 0 dB at 5.3 MHz, above
which supply ripple passes with up to 1.1 dB of gain. At zero load it is 39.0 dB at 100 Hz and
falls to 5.2 dB at 100 kHz, near the zero-load loop's 40 kHz crossing.

![Quiescent current against temperature](plots/iq_temperature.png)

Quiescent current at zero load against temperature, tt devices at 1.8 V (`make plots`, bench iq at
-40, 0, 27, 70 and 105 C, extracted core): 9.73, 10.88, 11.64, 12.84 and 13.83 uA. It passes the
12 uA stretch figure near 40 C.

![Wake-up](plots/wake.png)

EN and VOUT during wake-up into 1.2 kOhm (1 mA) at tt, ss_cold and ff_hot (`make plots`, bench
wake, extracted core). VOUT is within 2 % of its final value 2.19, 4.07 and 1.16 us after EN rises.

![Output noise](plots/model_noise.png)

Output noise density at 5 mA, tt, total and by block (`make model`, bench model). The ea's flicker
noise dominates the whole band; the divider's thermal floor of 65 nV per root hertz comes within
a factor of 1.6 of it at 100 kHz.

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

## Operating limits

The figures in this section come from ngspice with the extracted core at nominal devices. Each
table names its bench and run; none of them is a row of the sign-off configuration.

### Lowest input voltage

At 1.60 V the regulator is still well out of dropout at every corner. The table gives the DC
points with the supply source at 1.60 V, so VIN at the pin is 1.5975 V at 5 mA after the 0.5 Ohm
feed (sim, `signoff sim signoff/guest_rail.toml vout --corner tt,ss_cold,ff_hot --at vdd=1.6
--samples 0`; the gate voltage at 5 mA is read from the run's vout.raw).

| Corner | VOUT, 0 mA | VOUT, 5 mA | VIN minus VOUT, 5 mA | VIN minus GATE, 0 mA | VIN minus GATE, 5 mA |
|---|---|---|---|---|---|
| tt | 1.2032 V | 1.1942 V | 403 mV | 575 mV | 1047 mV |
| ss_cold | 1.1998 V | 1.1937 V | 404 mV | 793 mV | 1197 mV |
| ff_hot | 1.2065 V | 1.1940 V | 403 mV | 339 mV | 872 mV |

At 5 mA the pass gate still sits 0.40 V (ss_cold) to 0.73 V (ff_hot) above ground, so the error
amplifier has room left. Below the rated input the DC output at 5 mA stays within 1 % of 1.2 V
down to 1.35 V at every corner; at 1.30 V and ss_cold it falls to 1.164 V with the gate at 46 mV
(same bench, `--at vdd=1.3,1.35,1.4,1.45,1.5`). Only DC points were simulated below 1.60 V, so do
not rely on the loop or the transients there.

### Toggling EN

When EN falls, the pass gate is pulled to VIN and every block stops, so your load alone discharges
the 200 pF output. When EN rises again with VOUT still near 1.2 V, recovery takes longer than a
start from 0 V: the ea must bring the pass gate down from VIN with only a small error signal, and
VOUT keeps falling after EN rises until the pass array conducts. Overshoot after the return stays
below 6 mV. "Back within 2 %" counts from the rising edge of EN to the last time VOUT is more than
2 % from its level before EN fell (sim, bench en_toggle, `--at iload=0,1e-3 --at
tlow=1e-6,5e-6,20e-6` at tt and `--at tlow=1e-6,20e-6` at ss_cold and ff_hot).

| Corner | Load | EN low for | VOUT when EN rises | Lowest VOUT after | Back within 2 % after |
|---|---|---|---|---|---|
| tt | 1 mA | 1 us | 0.027 V | 0.012 V | 1.37 us |
| tt | 1 mA | 20 us | 0.000 V | -0.003 V | 2.09 us |
| tt | 0 | 1 us | 1.191 V | 1.083 V | 15.7 us |
| tt | 0 | 5 us | 1.152 V | 1.072 V | 13.8 us |
| tt | 0 | 20 us | 1.028 V | 0.978 V | 12.5 us |
| ss_cold | 1 mA | 1 us | 0.043 V | 0.016 V | 1.76 us |
| ss_cold | 1 mA | 20 us | 0.000 V | -0.003 V | 3.88 us |
| ss_cold | 0 | 1 us | 1.199 V | 0.965 V | 37.9 us |
| ss_cold | 0 | 20 us | 1.051 V | 0.912 V | 35.2 us |
| ff_hot | 1 mA | 1 us | 0.019 V | 0.011 V | 0.76 us |
| ff_hot | 0 | 1 us | 1.189 V | 1.162 V | 4.75 us |
| ff_hot | 0 | 20 us | 0.990 V | 0.983 V | 3.25 us |

At light load, allow 16 us at tt and 38 us at ss_cold after EN rises before you rely on VOUT, or
keep EN high through short idle periods.

### Loading soon after EN

The wake-up time in the electrical characteristics is given at 1 mA. At zero load VOUT needs
19.0 us at ss_cold to come within 2 % of its settled value (2.6 us at tt, 1.2 us at ff_hot). The
droop boost also needs time to recover from wake-up (see Operation), so a 0 to 5 mA step with a
1 us edge from zero load undershoots more when it comes early. The 30 us column is the
undershoot_wake row (run, step_wake); the other delays come from a copy of that bench with the
delay as a parameter, measured the same way, 5 us apart (sim, not part of the project's benches).

| Step after EN | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 us | 201.6 mV | 163.2 mV from 0.953 V (lowest 0.805 V) | 193.0 mV |
| 15 us | 251.5 mV | 177.5 mV from 1.103 V | 186.6 mV |
| 20 us | 270.8 mV | 208.4 mV from 1.190 V | 192.3 mV |
| 25 us | 195.8 mV | 233.1 mV | 195.2 mV |
| 30 us | 192.7 mV | 245.9 mV | 196.5 mV |
| 35 us | | 251.6 mV | |
| 40 us | | 229.0 mV | |
| 45 us | | 179.3 mV | |

For an undershoot of at most 250 mV, apply full load no earlier than 25 us after EN at tt and
ff_hot and 40 us at ss_cold. A step 10 us after EN at ss_cold meets an output that is still rising
and takes it to 0.805 V.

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

## Area

The area bench (guest_rail/area.py, run, area) adds the drawn blocks' Magic bounding boxes and,
for the parts that stay schematic, the device outlines read from their netlists with the kit
generator's spacing and a routing factor. It is an estimate until those parts are drawn, and it
has no allowance for the routing between blocks.

| Part | How it was estimated | Area |
|---|---|---|
| ea | drawn, Magic bounding box 104.05 x 78.4 um | 8158 um2 |
| sac | drawn, Magic bounding box 32 x 53.595 um | 1715 um2 |
| follower | drawn, Magic bounding box 35.64 x 105.84 um | 3772 um2 |
| bias | schematic device outlines 326.3 um2, routing factor 1.5 | 489 um2 |
| pass_array | 101 pfet outlines 1245.6 um2, routing factor 1.3 | 1619 um2 |
| fb_divider | four res_high_po stripes and one 22 x 22 um MIM, 2097.6 um2, routing factor 1.2 | 2517 um2 |
| cout_bank | 110 MIM units of 30 x 30 um, 114917 um2, routing factor 1.1 | 126408 um2 |
| total | | 144679 um2 |

Magic's box of the follower includes its pwell, which has no mask layer, so it is 0.26 % larger
than the GDS box (3762.4 um2) in the follower's own sign-off run.

## Open items

Three stretch rows of the project's own miss their 120 mV band and gate nothing: the VOUT
excursion on a 1 us supply step (327.6 mV, ss_cold, zero load), the overshoot on a 10 us supply
ramp (324.8 mV, ff_hot) and the overshoot on a 5 to 0 mA release (138.0 mV, ff_hot), all run,
extracted core. doc/notes/fast_transients.md records eight attempts. A change to the ea meets the
first two with the ea simulated as a schematic (109.9 and 16.2 mV) but is not yet drawn, so the
figures above are those of the design as built. Load steps soon after EN are characterized above
but bound by a row only at 30 us.
