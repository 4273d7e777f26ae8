# Guest-rail datasheet

Capless low-dropout regulator for a sleeping processor domain on SKY130 (sky130A).
1.2 V at 0 to 5 mA from a 1.60 to 1.98 V input, -40 to 105 C, with 200 pF of MIM capacitance
inside as its only output capacitor.

**Status.** Every transistor figure below comes from ngspice with the error amplifier (ea), the
sensing-and-control pair (sac) and the output follower simulated from their extracted layouts
(capacitance only), and bias, pass array, divider and output capacitor from their schematics with
estimated wire loads; the tables call this the extracted core. Figures marked *run* come from the
whole `signoff run signoff/guest_rail.toml` (three corners, mismatch where the configuration asks
for it). That run met every row of the specification. Two rows of the project's own on
sleep-to-load transitions miss at ss_cold and stand in signoff/pending (see Open items), so the
configuration is not signed off. Figures marked *sim* come from `signoff sim` of one bench and
name it. Figures marked *model* come from the Python model (guest_rail/model.py) in the same
whole run, fed by the blocks' own benches at each corner.

## Pins

| Pin | Function |
|---|---|
| VIN | input, 1.60 to 1.98 V; supplies every block |
| VSS | ground |
| VOUT | regulated 1.2 V output, 0 to 5 mA; 200 pF inside, no outside capacitor needed. Every figure is for no capacitance outside the IP; capacitance that your domain adds on VOUT lowers the phase margin, and 1 nF fails the 45 deg row (scratch loop runs with 1 nF on VOUT at the three corners, extracted core, outside the sign-off configuration) |
| EN | enable, CMOS level referred to VIN; low puts every block at zero current and holds the pass gate at VIN |
| VREF | external mode (REFSEL low): 0.9 V reference from outside, driving MOS gates only. Internal mode (REFSEL high): carries the on-chip reference through the mode switch; an outside source left on it must be 10 kOhm or more (mode bench) |
| REFSEL | mode select, CMOS level referred to VIN; high selects the on-chip reference, low puts it at zero current and opens its switch. May change while EN is high |
| TRIM[4:0] | static trim code of the on-chip reference, CMOS level referred to VIN; 10000 (16) is the middle code, each step about 3.2 mV (0.36 %) on VREF, codes 0 to 31 span about 0.85 to 0.95 V |

## Conditions

Corners: tt (1.8 V, 27 C), ss_cold (ss devices, resistors and capacitors high, 1.6 V, -40 C),
ff_hot (ff devices, resistors and capacitors low, 1.98 V, 105 C). VREF = 0.9 V through 10 kOhm,
VIN through 0.5 Ohm. Unless a row says internal mode, REFSEL is low (external mode), as for every
row of the specification. Internal mode is REFSEL high with TRIM at the middle code, 10000,
unless the row is trimmed.

## Electrical characteristics

All rows are from the same whole run, with the extracted core: the run at fb428a9, before the
on-chip reference was added. The whole run at 65fad01, with the reference, met the same rows;
its figures are in the README's results table, which names what moved (wake-up at ss_cold 2.51 us
against 2.62 us, the excursion after a 20 us EN-low pulse 56.4 mV against 50.0 mV, and figures with
mismatch from other draws, for example 62.9 deg of phase margin between the locked loads).

| Parameter | Condition | tt (worst sample where sampled) | Worst over corners | Limit | Source |
|---|---|---|---|---|---|
| Quiescent current | zero load, EN high, settled | 11.98 uA | | at most 30 (stretch 12) | run, iq |
| Output voltage error | 0 and 5 mA, nominal devices | 0.54 % | | at most 3 % | run, vout |
| Output voltage error | 0 and 5 mA, 1.6 and 1.98 V, 20 mismatch samples | 1.34 % (1.6 V) | 1.53 % (ss_cold, 1.6 V) | at most 3 % | run, vout |
| Phase margin | 0, 50, 100, 200 uA, 1 mA, 5 mA, 10 mismatch samples | 68.1 deg (0 uA) | 67.6 deg (ff_hot, 0 uA) | at least 45 deg | run, loop |
| Phase margin between | 10, 20, 130, 160, 250, 300, 400, 500, 700 uA, 2 mA, 10 samples | 75.4 deg (250 uA) | 67.7 deg (ff_hot, 250 uA) | at least 45 deg (project's row) | run, loop |
| Gain margin | the sixteen loads above, 10 samples | 13.3 dB (500 uA) | 12.4 dB (ff_hot, 500 uA) | at least 10 dB (project's row) | run, loop |
| Undershoot | 0 to 5 mA in 1 us | 177.4 mV | 190.2 mV (ff_hot) | at most 250 mV | run, step |
| Undershoot, hot | 0 to 5 mA in 1 us, 105 C at each process corner | 198.4 mV (tt devices, 105 C) | 204.0 mV (ss, 105 C) | at most 250 mV (project's row) | run, step |
| Undershoot soon after EN | 0 to 5 mA in 1 us, 10, 15, 20, 30 and 45 us after EN rises | 177.4 mV (45 us) | 190.2 mV (ff_hot, 45 us) | at most 250 mV (project's row) | run, step_wake |
| Kick on the load step | VOUT above its level before the 0 to 5 mA step, during the edge | 37.9 mV | 58.4 mV (ff_hot) | none | run, step |
| Overshoot | 5 mA to 0 in 1 us | 129.2 mV | 131.6 mV (ff_hot) | stretch 120 mV, missed | run, step |
| Ringing | 20 uA probe 1 us after the release | 6.6 % | 18.8 % (ff_hot) | none | run, step |
| Supply rejection | 100 kHz, 5 mA | 27.4 dB | 25.3 dB (ss_cold) | at least 20 dB | run, psrr |
| Supply rejection | 1 kHz, 5 mA | 48.0 dB | 46.3 dB (ss_cold) | none | run, psrr |
| Line transient | VIN 1.6 to 1.98 V and back in 1 us, 0 and 5 mA | 87.7 mV (0 mA), 30.8 mV (5 mA) | 92.6 mV (ff_hot, 0 mA) | stretch 120 mV | run, line |
| Supply fall | VIN 1.98 to 1.60 V in 5 us, zero load | 76.0 mV | 84.0 mV (ss_cold) | at most 60 mV (project's row), missed | run, line_fall |
| Wake-up time | EN rising to within 2 % of final, 1.2 kOhm load | 1.39 us | 2.62 us (ss_cold) | at most 10 us | run, wake |
| Wake-up time, zero load | EN rising to within 2 % of final | 1.43 us | 3.14 us (ss_cold) | at most 10 us (project's row) | run, wake |
| Return after EN low | zero load, EN low for 0.2, 1, 5 and 20 us, from EN's return to within 2 % | 9.91 us (5 us low) | 13.99 us (ss_cold, 20 us low) | at most 10 us (project's row), missed | run, en_toggle |
| Excursion after EN low | zero load, the same pulses, fall below VOUT at EN's return or rise above the settled level | 39.2 mV (20 us low) | 50.0 mV (ff_hot, 20 us low) | at most 60 mV (project's row) | run, en_toggle |
| Inrush current | during wake-up, 1.2 kOhm load / zero load | 1.52 / 0.56 mA | 1.75 / 0.75 mA (ff_hot) | none | run, wake |
| Wake-up overshoot | zero load | 2.3 mV | 4.6 mV (ss_cold) | none | run, wake |
| Start-up with VIN | VIN from 0 V in 50 us, EN tied to VIN, 1.2 kOhm | 0.48 % error | 0.55 % (ss_cold) | at most 3 % | run, ramp |
| Fast start-up overshoot | VIN from 0 V in 10 us, EN tied to VIN, zero load | 16.3 mV over 1.2 V | 20.6 mV (ss_cold) | stretch 120 mV | run, ramp_fast |
| Disabled supply current | EN low, 105 C | 0.040 uA | 0.25 uA (ff_hot) | reported | run, off |
| sac threshold | load at half the aux swing | 193.6 uA | 178.8 to 213.2 uA | reported | run, sac |
| Model against transistors | largest phase-margin difference over the six loads, equations against the loop bench | 1.00 deg | 2.08 deg (ff_hot) | at most 5 deg | run, model |
| Output voltage error, model | systematic offset, divider and finite gain at six loads, plus 3 sigma | 1.65 % | 2.01 % (ff_hot) | at most 3 % (project's row) | model, run |
| Output noise | 100 Hz to 100 kHz, 5 mA | 51.7 uVrms | 51.9 uVrms (ss_cold) | stretch 100 uVrms | model, run |
| Area | drawn boxes and schematic device outlines | 0.149 mm2 | | reported | run, area |

The sac moves its tail into the ea near 200 uA of load, not near 100 uA. Moving it to 92 uA cost
20 deg of phase margin at ff_hot (doc/notes/sac_threshold.md).

## On-chip reference

A current-mode bandgap (Banba): two branches of sky130_fd_pr__pnp_05v5_W0p68L0p68 (one unit at qa,
eight at qe behind R1) each carry VBE / R2 plus VT ln 8 / R1, about 0.59 uA at tt and 27 C, held
equal by a five-transistor opamp (lvt pair W=12 L=12) that drives the gates of three lvt mirror
units (W=5 L=20). The third unit feeds a res_high_po string of 1.44 MOhm plus five binary trim
segments at its grounded end, shorted by NMOS switches that TRIM[4:0] drive through inverters. The
string's top, vs, reaches VREF through a 6 MOhm res_high_po and 10.3 pF of MIM (about 2 kHz with
the string) and a mode switch. A start-up presets the mirror gates from replica diodes fed by an
injector and releases them only once Q1's emitter is above a replica PNP at 20 nA; three timers
fed by copies of the core current then open the precharge of the filter from a unity-gain buffer
(after the core has left its preset), close the mode switch (when REFSEL has just risen) and end
the precharge window. REFSEL low puts the reference at zero current and opens the mode switch;
an EN-low pulse leaves the switch closed, so the filter keeps VREF. Design failures and every
attempt: doc/notes/reference_design.md; bench findings: doc/notes/reference_benches.md.

All figures in this section are from the schematic reference with ea, sac and follower extracted.
Those marked *run* come from the whole `signoff run signoff/guest_rail.toml` at 65fad01, the
run of the README's results table; those marked *sim* from `signoff sim
signoff/guest_rail.toml BENCH` at tt, ss_cold and ff_hot on the same circuit, naming the bench.

| Parameter | Condition | tt | Worst over corners | Limit | Source |
|---|---|---|---|---|---|
| Quiescent current, internal mode | zero load, tt | 14.39 uA | | at most 16 uA (project's row) | run, iq at refsel=1 |
| Quiescent current, external mode | zero load, tt, the reference off | 11.98 uA | | at most 12 uA (stretch) | run, iq |
| Trimmed VREF error | trimmed once at 27 C and 1.8 V, then -40, 27, 105 C, 1.60, 1.80, 1.98 V, 0 and 5 mA, 10 mismatch samples | 0.88 % | 1.04 % (ss_cold, sample 10) | at most 1 % (aim 0.5 %) (project's row), missed in 1 of 30 | run, trim |
| Trimmed VOUT error | the same points and trim | 1.61 % | 1.86 % (ss_cold, sample 10) | at most 2 % (aim 1 %) (project's row) | run, trim |
| Untrimmed VREF spread | middle code, 27 C, 1.8 V, 10 samples | 0.20 to 3.23 % | 3.37 % (ss_cold) | reported | run, trim |
| Trimmed VREF error, nominal devices | as above without mismatch | 0.39 % | 0.51 % (ss_cold, ff_hot) | | sim, trim, --samples 0 |
| Temperature coefficient, box method | (max - min) / (0.9 V x 145 C) of VREF at -40, 27 and 105 C, 1.8 V, nominal devices | 36.2 ppm/C | 38.2 ppm/C (ss_cold) | reported | sim, trim, --samples 0 |
| Temperature coefficient, box method | the same, 10 mismatch samples | 38.0 to 65.8 ppm/C | 70.5 ppm/C (ss_cold) | reported | run, trim |
| Trim step | mean of codes 0 to 31, 10 samples | 3.09 to 3.25 mV | 3.08 to 3.26 mV | 0.4 % a step or finer | run, trim |
| Wake-up, internal mode | EN rising, 1 mA | 5.76 us | 8.93 us (ss_cold) | at most 10 us (project's row) | run, wake at refsel=1 |
| Wake-up, internal mode, zero load | EN rising | 5.76 us | 9.24 us (ss_cold) | at most 10 us | sim, wake at refsel=1 |
| Wake-up overshoot, internal mode | 1 mA / zero load | 1.3 / 3.8 mV | 22.5 / 25.0 mV (ss_cold) | none | sim, wake at refsel=1 |
| Return after EN low, internal mode | zero load, 1 us EN-low pulse | 4.87 us | 7.13 us (ss_cold); at ff_hot VOUT stays within 2 % | at most 10 us (project's row) | run, en_toggle at refsel=1 |
| Start-up with VIN, internal mode | 50 us ramp, EN and REFSEL tied to VIN, 1.2 kOhm, middle code | 0.10 % | 0.97 % (ss_cold) | at most 5 % (project's row) | run, ramp at refsel=1 |
| Reference start | the reference alone on the same ramp, opamp offset forced to -3 and +3 sigma (2.80 mV) | 2.93 % (-3 sigma) | 2.97 % (ss_cold, +3 sigma) | at most 5 % (project's row) | run, ref_start |
| Reference loop phase margin | core opamp loop broken at the mirror gates, 10 samples | 61.6 deg | 58.1 deg (ss_cold) | at least 45 deg (project's row) | run, ref_loop |
| Mode change | VOUT excursion at 5 mA when REFSEL rises and falls, outside 0.9 V through 10 kOhm | 2.6 mV | 3.4 mV (ff_hot) | at most 60 mV (project's row) | run, mode |
| Supply rejection, internal mode | 100 kHz, 5 mA | 27.0 dB | 24.5 dB (ss_cold) | at least 20 dB (project's row) | run, psrr at refsel=1 |
| Output noise, internal mode | 100 Hz to 100 kHz, 5 mA, transistor .noise | 113.0 uVrms | 127.5 uVrms (ff_hot) | stretch 100 uVrms, missed | run, noise |
| Opamp offset | unity gain, 30 samples, tt | sigma 0.934 mV | | reported | sim, ref_offset |

The two *sim* trim rows without mismatch come from a run one change before 65fad01 (the
precharge buffer's loads went from L=2 to L=8 after it, and the buffer is off at the reference's
DC operating point). The temperature coefficients and steps with mismatch are read from the
trim bench's printout in the whole run (command.log of each sample).

The trim aims VREF at 0.9022 V at 27 C and 1.8 V (the code nearest to it), 0.25 % above 0.9 V,
because the untrimmed curve bows down by about 0.5 % from 27 C to both -40 and 105 C; the aim
centres the bow on 0.9 V. The trim bench (guest_rail/trim.py) reads VREF at codes 0, 16 and 31,
estimates the code from the mean step, reads the code and its two neighbours, keeps the nearest,
and holds it at the 18 points of the table; it prints the codes it chose. Nominal devices chose
codes 16, 15 and 16 (tt, ss_cold, ff_hot).

![Trimmed VREF against temperature](plots/vref_temperature.png)

VREF at 1.8 V and zero load after the trim, 10 mismatch samples at each corner, schematic
reference, drawn by scripts/plot_trim.py from the trim runs of the whole run at 65fad01 (`make
trim` draws the same from its own run). Dashed: 1 %.

![Trim codes](plots/trim_codes.png)

Codes the trim chose in the same run: 11 to 26 over the 30 samples.

![Wake-up in internal mode](plots/wake_internal.png)

EN and VOUT during wake-up in internal mode, 1 mA (solid) and zero load (dashed), middle trim code
(`make plots`, bench wake at refsel=1, schematic reference, extracted core). VOUT starts to rise
once the core has left its preset and the precharge has begun, 3.8 to 8 us after EN.

## Model

The model (guest_rail/model.py) is the regulator's small-signal equations, one function a block.
Each block sits in a bench of its own with its ports held at the voltages it has in the regulator,
and the gm, gds and capacitances of its named devices are read from that bench's .op
(guest_rail/model_benches.py). A device is named by the net on its gate and the two nets of its
channel, so the extracted blocks, whose devices are numbered and may have drain and source
swapped, are read the same way as the schematics. No figure of the whole regulator's loop run
enters the model; the same command runs the loop bench at the six loads beside it for the
comparison.

### Operating point

The DC chain finds each block's operating point without the whole regulator. The pass array with
the sac is swept against the gate voltage, the follower against its fol current and the ea against
its input with its output held at the gate voltage. The gate voltage is where the array carries
the load, the divider, the follower and the sac, and the ea's balance input then gives
VOUT = V_FB* / beta. The chain repeats until VOUT, aux and fol settle. It must land within 1 mV of
the whole regulator's operating point on VOUT and VFB and within 5 mV on GATE, or the run fails.
In the whole run it lands within 0.1 mV on VOUT, VFB, GATE and SENSE at every load and corner,
within 0.12 mV on fol while fol carries current, and within 2.3 mV on aux. From 1 mA up the sac
has moved its whole tail into aux, fol carries no current and its voltage is set by nothing, so
the model prints fol as floating. A load that the
pass array cannot carry fails the run.

### Loop gain

The loop is broken at the ea's input, as the loop bench breaks it, and T(s) = -beta(s) v_out / v_fb.
Every term is a node of the circuit:

| Term | Equation |
|---|---|
| ea input pair | the tail follows VFB by (gm1 + s C_gs1) / Y_t, Y_t = g1 + g2 + g_tail + s C_tail, less the part that VREF's 10 kOhm source gives back through C_gs2; i1 = gm1 v - g1 v_t, i2 = -g2 v_t |
| pull-up mirror | gm5 (i1 - s C_gd1 v) / (g_d1 + s C_d1) into GATE |
| pull-down mirror | n3 = gm6 i2 / ((g_d2 + s C_d2)(g_n3 + s C_n3)), sunk from GATE by M8B under the cascode M8 (node sv, with C4 to VIN) and by M17 under M16 |
| C2 current buffer | C2 from VOUT into sf, the source of M16: Y_sf = G16 + gds17 + s (C2 + C_sf); below G16 / C2 it adds s C2 to the Miller capacitance without a feed-forward zero |
| GATE node | (g_G + s C_G + s C_GO) v_g - (s C_GO + G16 s C2 / Y_sf) v_o = i_up - i_sink - i_buffer |
| VOUT node | (gm_p - s C_GO) v_g + (g_O + s C_O + s C_GO + Y_C2 + Y_f + Y_div + Y_det) v_o = i_C2; C_GO is C1 with the pass array's gate-drain capacitance, whose feed-forward gives the right-half-plane zero gm_p / C_GO |
| follower | Y_f = gds21 + gm21 (1 - a / (1 + s tau)) + g20 (1 - a), a = g20 / (g20 + g_sink): above the gate filter's corner 1 / (2 pi tau) VOUT sees gm21 |
| divider | beta(s) = Y_top / (Y_top + G_bottom + s C_tap + Y_in), Y_top = G_top + s C_ff, Y_in the ea's input admittance |
| droop detector | C3 in series with the diode at pg: Y_det = s C3 Y_pg / (Y_pg + s C3) |
| sac inner loop | aux = G_sac (tap - VTH), tap = -gm_sense R_sense v_g / (1 + s R_sense C_tap), VTH = beta(s) v_o / 3; aux sinks gm11 aux / Y_aux from the tail, whose current reaches GATE through the OTA's common-mode imbalance, and the fol current it takes moves the follower |

T(s) is kept as a ratio of polynomials in factored form (guest_rail/rational.py), so its poles
and zeros come out as roots. Each root is named after the capacitance it moves with most, read
by raising each capacitance by 1 % in turn. The model prints every pole and zero below 100 MHz
with its phase at the unity-gain crossing, and the phase of each term, poles and zeros of one
name added. Those phases add up to the phase margin exactly.

Phase of each term at the unity-gain crossing, tt, nominal devices (run, bench model, extracted
core). The rows add up to the phase margin less 180 deg. The ea and sac small nodes are the
mirrors (d1, d2, n3), the tail, the cascode node sv, aux, the sense tap, the droop detector, C1's
right-half-plane zero and the roots above 100 MHz; their poles lie between 1 and 30 MHz and are
printed one by one in the model's log.

| Term | 0 | 50 uA | 100 uA | 200 uA | 1 mA | 5 mA |
|---|---|---|---|---|---|---|
| Crossing | 39.1 kHz | 121 kHz | 303 kHz | 861 kHz | 1.36 MHz | 1.31 MHz |
| Dominant pole, GATE with C1 + C2 | -90.1 | -90.1 | -90.0 | -90.0 | -90.0 | -90.0 |
| Output node, VOUT | -24.9 (164 kHz, Q 0.55) | -22.4 (523 kHz) | -24.8 (1.05 MHz) | -29.9 (2.19 MHz, Q 0.81) | -19.8 (7.2 MHz) | -2.9 (26 MHz) |
| C2 buffer zero | +16.5 (132 kHz) | +22.1 (296 kHz) | +23.2 (708 kHz) | +25.3 (1.82 MHz) | +24.6 (2.96 MHz) | +11.5 (2.9 MHz, pole 5.8 MHz) |
| Follower filter, pole and zero | -9.1 (16 and 24 kHz) | -0.5 | 0.0 | 0.0 | 0.0 | 0.0 |
| Divider feed-forward, pole and zero | +2.1 | -0.1 | -0.5 | -1.4 | -1.7 | -1.7 |
| ea and sac small nodes | -4.8 | -4.3 | -4.4 | -3.8 | -6.4 | -6.2 |
| Phase margin | 69.7 | 84.7 | 83.4 | 80.2 | 86.7 | 90.8 |

The output node sets the margin at every load up to 1 mA, and the zero of the C2 buffer gives
most of it back, because above G16 / C2 the Miller current of C2 stops growing and the loop gain
flattens. At zero load the follower's gate filter, with its pole and zero just below the 39 kHz
crossing, takes 9 deg more, which is why zero load has the least margin at tt. Below 200 uA the
sac's inner loop turns the dominant pole into a right-half-plane pole at 46 to 205 Hz, so the
loop gain starts at -180 deg and rises to -90 deg; at the crossing it is the same -90 deg. At
5 mA the output pole has moved to 26 MHz and the margin is set by the dominant pole alone.

Phase margin, loop bench against equations, nominal devices (run, bench model, extracted core):

| Load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 68.84 / 69.70 deg | 70.25 / 71.14 deg | 68.53 / 69.21 deg |
| 50 uA | 83.94 / 84.68 deg | 88.86 / 89.50 deg | 77.83 / 78.58 deg |
| 100 uA | 83.54 / 83.39 deg | 89.11 / 88.84 deg | 77.02 / 77.25 deg |
| 200 uA | 78.77 / 80.20 deg | 85.46 / 85.33 deg | 71.64 / 74.27 deg |
| 1 mA | 86.65 / 86.71 deg | 89.41 / 89.86 deg | 82.35 / 82.52 deg |
| 5 mA | 89.54 / 90.77 deg | 91.58 / 92.63 deg | 86.64 / 88.00 deg |
| largest difference | 1.43 deg | 1.06 deg | 2.63 deg |

The equations agree with the transistors within 2.63 deg at every load and corner, against the
5 deg of the model_pm_agreement row; the aim of 2 deg is missed at ff_hot 200 uA (2.63 deg) only.
The unity-gain frequency agrees within 5 % except near the sac's threshold at 200 uA, where the
equations read it 10 to 12 % low. Above about 5 MHz the transistors have more phase lag than the
equations (mostly from the coupling capacitances of the ea's small nodes, which the equations take
to ground), so the equations read the gain margin up to 3.0 dB high (and 0.8 dB low at 100 uA,
ss_cold); the gain-margin row is judged on the loop bench alone. The attempts that brought the agreement here are in
doc/notes/model_equations.md.

![Loop gain, equations against transistors](plots/model_bode.png)

Loop gain at zero load, 200 uA and 5 mA, tt, the loop bench (solid) against the equations
(dashed) (`make model`, bench model, extracted core). At 200 uA the transistors' loop gain starts
at -180 deg and the equations' at 0 deg: the sac's inner loop is just above unity gain in the one
and just below it in the other. From about 3 kHz up the two agree.

### Output error and regulation

The output error is written from the same parameters:

    VOUT = (VREF + V_os) / beta,   sigma_VOUT^2 = (sigma_os / beta)^2 + (VOUT sigma_beta)^2

V_os is the ea's systematic input offset at each load from the DC chain, which holds its finite
gain as well. sigma_os adds each device's threshold shift sigma_Vt = A_vt / sqrt(W L) from the
kit, carried as gm sigma_Vt to GATE by the mirror gains and divided by the ea's transconductance.
sigma_beta = (1 - beta) sqrt(sigma_top^2 + sigma_bottom^2) comes from the res_high_po sheet and
head coefficients of the divider's units. model_vout_error takes the load where
|VOUT - 1.2 V| + 3 sigma is largest. Load regulation integrates the closed-loop output resistance
over the six loads, and line regulation is VOUT per volt of VIN with the loop closed, which VIN
reaches through the pass array, the devices from GATE to VIN, C4, the input devices, M6 and the
sense unit.

DC figures of the model (run, bench model, extracted core, nominal devices unless stated):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ea input offset, systematic, zero load | 0.69 mV | -2.54 mV | 3.51 mV |
| ea input offset, systematic, 5 mA | -4.80 mV | -5.39 mV | -4.96 mV |
| ea input offset, 1 sigma: input pair, pull-up mirror, pull-down mirror | 0.77, 3.04, 3.51 mV | 0.77, 3.01, 3.45 mV | 0.77, 3.14, 3.60 mV |
| ea input offset, 1 sigma, all | 4.70 mV | 4.64 mV | 4.83 mV |
| VOUT, 1 sigma, with the divider ratio (0.49 mV) | 6.29 mV | 6.21 mV | 6.46 mV |
| VOUT at zero load and 5 mA (DC chain) | 1.2009 / 1.1936 V | 1.1966 / 1.1928 V | 1.2047 / 1.1934 V |
| Output error, worst load plus 3 sigma (model_vout_error) | 1.65 % | 2.00 % | 2.01 % |
| Load regulation, output resistance integrated over the six loads | 12.7 mV | 6.7 mV | 18.5 mV |
| Output resistance, closed loop, zero load / 5 mA | 80 / 0.10 Ohm | 84 / 0.10 Ohm | 114 / 0.12 Ohm |
| Line regulation, zero load / 5 mA | 7.7 / 4.1 mV/V | 8.7 / 4.8 mV/V | 7.5 / 3.8 mV/V |
| Supply rejection at 100 kHz, 5 mA | 26.7 dB | 24.6 dB | 28.6 dB |

The integrated output resistance overstates the fall from zero load to 5 mA, which the DC chain
gives as 7.3 mV (tt), 3.8 mV (ss_cold) and 11.3 mV (ff_hot), because the resistance changes fastest
below 50 uA, where the loads are far apart. A DC run of the whole regulator at tt (VIN 1.79 and
1.81 V, a scratch deck outside the project, extracted core) gave 7.4, 6.5, 5.4, 4.3, 3.9 and 4.0 mV/V of line
regulation at the six loads, against 7.7, 7.8, 7.3, 6.5, 4.0 and 4.1 mV/V from the equations. The
supply rejection is within 0.7 dB of the psrr bench at every corner (27.4, 25.3 and 29.3 dB; run,
bench psrr, extracted core). The transistor vout_error row, with 20 samples a supply end, reached
1.20 % (run, bench vout, extracted core).

### Noise

Each block's short-circuit noise current at each port comes from its own .noise run with the
ports held. A current at GATE reaches VOUT through the closed-loop transimpedance from GATE, one at
VOUT through the closed-loop output impedance, and one into the divider's tap as a voltage
i / Y_tap in series with the ea's input. Since the ea's GATE noise current over its
transconductance is its input noise, that noise reaches VOUT by 1 / beta within the loop's
bandwidth. The ports are taken as uncorrelated. Ports on the bias lines, aux, fol, EN, VREF and
VIN are not carried, and the model lists them. A check fails the run unless the divider's noise
at VOUT at 1 kHz is within a factor of 2 of sqrt(4 k T R_tap) / beta.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| ea (flicker of the input pair and mirrors, mostly) | 47.9 uVrms | 48.6 uVrms | 47.8 uVrms |
| fb_divider (res_high_po thermal noise) | 19.3 uVrms | 18.2 uVrms | 19.7 uVrms |
| pass array, follower, sac | below 0.04 uVrms | below 0.04 uVrms | below 0.04 uVrms |
| total | 51.7 uVrms | 51.9 uVrms | 51.7 uVrms |

Output noise at 5 mA, 100 Hz to 100 kHz (run, bench model, extracted core). The density is 475 nV
per root hertz at 1 kHz (tt). The divider's noise at VOUT at 1 kHz is 61.1 nV per root hertz
against 57.6 from 4kTR (tt).

## Curves

![Load step at tt](plots/step_tt.png)

Load step from zero to 5 mA and back at tt (`make sim`, bench step, ea, sac and follower
extracted). On the rising edge VOUT falls 201 mV, the droop boost and the slew boost pull the
pass gate down, and VOUT rises 49 mV over its level before the step for about 0.2 us before the
loop settles it.

![Loop gain at tt](plots/loop_tt.png)

Loop gain at VFB at 0, 0.2 and 5 mA, tt, nominal devices (`make sim`, bench loop, ea, sac and
follower extracted). The unity-gain frequency is 39 kHz at zero load, 0.97 MHz at 200 uA and
1.36 MHz at 5 mA, with 68.8, 78.8 and 89.5 deg of phase margin. At
low loads the gain starts at -180 deg: the sac's inner loop puts a right-half-plane pole in the
open loop, and the closed loop is stable (doc/notes/loop_inner_positive.md).

![Model against transistors](plots/model_loop.png)

Phase margin and unity-gain frequency against load at tt, the loop bench against the model's
equations (`make model`, bench model, extracted core). The margins agree within 1.43 deg, and the
unity-gain frequencies within 4 % except at 200 uA, where the equations read 11 % low.

![Supply rejection](plots/psrr.png)

Supply rejection from VIN to VOUT at zero load, 1 mA and 5 mA, tt (`make plots`, bench psrr,
extracted core). At 5 mA it is 48.0 dB at 1 kHz and 27.4 dB at 100 kHz and crosses 0 dB between
6.3 and 7.9 MHz (points of the sweep), reaching -0.7 dB at 10 MHz, the end of the sweep. At 1 mA it
dips below 0 dB between 5.0 and 6.3 MHz, to -0.8 dB near 5.6 MHz, so supply ripple there passes
with a little gain. At zero load it
is 42.6 dB at 100 Hz and falls to 7.0 dB at 100 kHz, near the zero-load loop's 39 kHz crossing;
if your supply carries ripple near 100 kHz while the domain sleeps, filter it ahead of VIN.

![Quiescent current against temperature](plots/iq_temperature.png)

Quiescent current at zero load against temperature, tt devices at 1.8 V (`make plots`, bench iq at
-40, 0, 27, 70 and 105 C, extracted core): 10.04, 11.21, 11.98, 13.21 and 14.22 uA. It passes the
12 uA stretch figure near 28 C.

![Wake-up](plots/wake.png)

EN and VOUT during wake-up into 1.2 kOhm (1 mA, solid) and at zero load (dashed) at tt, ss_cold
and ff_hot (`make plots`, bench wake, extracted core). At 1 mA VOUT is within 2 % of its final
value 1.39, 2.62 and 0.67 us after EN rises, and at zero load 1.43, 3.14 and 0.64 us, with at
most 4.7 mV of overshoot.

![Output noise](plots/model_noise.png)

Output noise density at 5 mA, tt, total and by block (`make model`, bench model). The ea's flicker
noise dominates the whole band; the divider's thermal floor of 61 nV per root hertz comes within
a factor of 1.5 of it at 100 kHz.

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
fast droop; a dead zone of about 2 keeps its output off at rest (doc/notes/undershoot.md). A
replica of its detector diode with a capacitor to VSS sees supply steps alone and cancels them,
a rise path pulls the pass gate up on a fast supply rise, and a capacitor from a cascode node to
VIN pulls it down on a fast fall (doc/notes/fast_transients.md).

Two further paths in the ea serve the sleeping domain (doc/notes/wake_and_slew.md). A wake-up
window opens for 4 to 6 us each time EN rises: while it is open, the droop boost's detector and
its replica are drained to their rest levels, which the rising VOUT would otherwise push above
VIN for tens of microseconds, and the boost and the rise path are held off. A slew boost adds up
to a few uA to the input pair's tail while one branch of the pair carries about 2.4 times the other
(VOUT low) or 1.5 times (VOUT high). It reads only VFB and VREF, and at rest it draws about
36 nA (iq at tt, schematic ea with and without it). The window's holds release about 2 us after its drains stop, ordered from the one signal that
ends the window, and a second timer keeps about 1 uA more in the tail until some 11 us after it
(tt), whatever the input error, so that the ea settles on a fast tail after every return of EN.
Both sides of the slew boost are held shut while the window is open, and EN pulls the pass gate
up over microseconds, so a short EN-low pulse leaves it near its level
(doc/notes/transitions_drawn.md). Two rows of the project's own on these transitions miss on the
drawn ea (see Open items).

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
the 200 pF output. When EN rises again, the ea's tail is boosted by about 1 uA for some 15 us and brings the pass
gate down. "Back within 2 %" counts from the rising edge of
EN to the last time VOUT is more than 2 % from its level before EN fell. The table is at zero
load (run, bench en_toggle, the enable_pulse_recovery and enable_pulse_excursion rows, extracted
core).

| Corner | EN low for | VOUT when EN rises | Lowest / highest VOUT after | Back within 2 % after |
|---|---|---|---|---|
| tt | 0.2 us | 1.199 V | 1.181 / 1.226 V | 1.05 us |
| tt | 1 us | 1.190 V | 1.182 / 1.208 V | 0.00 us |
| tt | 5 us | 1.157 V | 1.134 / 1.226 V | 9.91 us |
| tt | 20 us | 1.033 V | 1.015 / 1.240 V | 9.79 us |
| ss_cold | 0.2 us | 1.196 V | 1.185 / 1.217 V | 0.00 us |
| ss_cold | 1 us | 1.192 V | 1.186 / 1.204 V | 0.00 us |
| ss_cold | 5 us | 1.158 V | 1.129 / 1.220 V | 3.68 us |
| ss_cold | 20 us | 1.057 V | 1.027 / 1.226 V | 13.99 us |
| ff_hot | 0.2 us | 1.203 V | 1.183 / 1.247 V | 1.28 us |
| ff_hot | 1 us | 1.200 V | 1.192 / 1.226 V | 0.00 us |
| ff_hot | 5 us | 1.160 V | 1.147 / 1.228 V | 0.54 us |
| ff_hot | 20 us | 1.005 V | 0.994 / 1.255 V | 1.76 us |

A short EN-low pulse leaves the pass gate near its level, because M12 pulls it up over
microseconds, so VOUT hardly moves. After a 20 us pulse at ss_cold VOUT overshoots, the ea
integrates the overshoot and VOUT sags once more before it settles
(doc/notes/transitions_drawn.md). At light load, allow 14 us at ss_cold after EN rises before
you rely on VOUT within 2 %, or keep EN high through short idle periods. At 1 mA the returns
were 0.56 to 8.75 us on the former drawing of the ea (the 1 mA cases were not rerun on the
redrawn ea).

### Loading soon after EN

The wake-up time in the electrical characteristics is given at 1 mA. At zero load VOUT needs
1.43 us at tt, 3.14 us at ss_cold and 0.64 us at ff_hot to come within 2 % of its settled value
(whole run at fb428a9, wake). A 0 to 5 mA step with a 1 us edge from zero load, at a given delay
after EN rises from the settled off state, undershoots as below in external mode (whole run at
fb428a9, step_wake, the undershoot_after_enable row, extracted core).

| Step after EN | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 us | 144.2 mV | 135.9 mV | 152.9 mV |
| 15 us | 164.5 mV | 147.8 mV | 180.1 mV |
| 20 us | 175.2 mV | 160.7 mV | 185.6 mV |
| 30 us | 176.3 mV | 163.2 mV | 189.5 mV |
| 45 us | 177.4 mV | 163.4 mV | 190.2 mV |

Every delay from 10 us on stays within the 250 mV of the load-step row, so the domain may take
its full load 10 us after EN rises at the three corners and at the five crossings, where the
worst is 205.0 mV (ss, 105 C) and VOUT at zero load is within 2 % of its final value 2.04 us
after EN at the latest (doc/crossings.md). Earlier steps were not simulated. These delays hold in
external mode. In internal mode VOUT rises only once the reference is up, after the wake-up
window has closed, and a full-load step 30 us after EN fails the 250 mV of the load-step row at
ss_cold (scratch runs of the step_wake deck with REFSEL high, extracted core, outside the
sign-off configuration), so no delay is given for internal mode.

## Layout

ea, sac and follower are drawn in Magic by the scripts in layout/ and pass DRC (KLayout and
Magic) and LVS in their own configurations (`signoff run signoff/ea.toml`, sac.toml,
follower.toml). Areas are signoff's CELL.area_um2 of those runs, and wiring capacitance is the
extracted total.

| Block | Area | Wiring | Matching |
|---|---|---|---|
| ea | 12221 um2 | 1104 fF without the MIM plate pairs (1697 fF in signoff's count) | input pair M1/M2 in ABBA halves with end dummies; loads and mirrors symmetric in one row with the slew-boost copies at its ends; n3 mirror, tail mirror and droop detector (MB2 and the replica MV2, MV3 sharing MB3's centroid) each in one row with dummies; MB4 as four MB1-sized units around MB1 and the replica bias MV1; small nodes routed on local spines beside their groups; six MIM plates, each matched group wholly under one plate or under none; guard rings contacted on every side; 2 x 2 cut arrays on every plate connection (doc/notes/layout_ea_redraw.md) |
| sac | 1715 um2 | 112 fF | pair M6/M7 side by side in their own n-wells (bodies on sa and sf), mirrored, with dummy fingers; M1 on the axis between the two columns of ten M3 units; resistor strings side by side |
| follower | 3762 um2 | 127 fF | M20 in the middle of the eight M21 units with end dummies, in one n-well on VOUT; MF1 to MF3 in one row with dummies |

The ea's nodes that carry under 1 uA have a wiring budget of 25 fF each and the whole ea one of
1.0 pF, counting no capacitor between the two plate nets of a MIM. `make layout` prints the
extracted figures (scripts/wiring.py on build/extracted/ea.spice); these are from that command
on the drawing in layout/ea.tcl.

| Node | Wiring | Node | Wiring |
|---|---|---|---|
| tw | 24.4 fF | xb | 34.9 fF, over |
| w | 36.6 fF, over | pg | 46.6 fF, over |
| wn | 15.6 fF | pv | 19.2 fF |
| bx | 58.0 fF, over | hd | 32.2 fF, over |
| bu | 13.6 fF | hb | 35.2 fF, over |
| pu | 13.5 fF | sl, slb, tb | 7.5, 18.8, 2.9 fF |
| na | 31.7 fF, over | pw, pw2 | 3.6, 2.4 fF |
| ya | 19.6 fF | whole ea | 1104 fF, over the 1.0 pF budget |
| za | 39.3 fF, over | | |

The former drawing had 52 to 119 fF on these nodes and 2244 fF in all. bx reaches four matched
groups and keeps 22 fF to VSS; pg keeps 11 fF to pv and 11 fF to VIN.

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
| ea | drawn, Magic bounding box 150.1 x 81.4 um | 12221 um2 |
| sac | drawn, Magic bounding box 32 x 53.595 um | 1715 um2 |
| follower | drawn, Magic bounding box 35.64 x 105.84 um | 3772 um2 |
| bias | schematic device outlines 326.3 um2, routing factor 1.5 | 489 um2 |
| pass_array | 101 pfet outlines 1245.6 um2, routing factor 1.3 | 1619 um2 |
| fb_divider | four res_high_po stripes and one 22 x 22 um MIM, 2097.6 um2, routing factor 1.2 | 2517 um2 |
| cout_bank | 110 MIM units of 30 x 30 um, 114917 um2, routing factor 1.1 | 126408 um2 |
| total | | 148742 um2 |

Magic's box of the follower includes its pwell, which has no mask layer, so it is 0.26 % larger
than the GDS box (3762.4 um2) in the follower's own sign-off run.

## Open items

The on-chip reference misses trimmed_reference in one of 30 mismatch samples (1.04 % at
ss_cold, sample 10, against 1 %) after four recorded attempts, and its stretch aims (0.5 % on
VREF, 1 % on VOUT) and the 100 uVrms stretch noise figure in internal mode (doc/notes/
reference_design.md). The brown-out flag is not built yet.

Two rows of the project's own on sleep-to-load transitions miss on the extracted core and stand
in signoff/pending. The return after a 20 us EN-low pulse at zero load takes 13.99 us at ss_cold
against 10 us; every other pulse and corner is met. A 5 us supply fall at zero load moves VOUT
84.0 mV at ss_cold against 60 mV, and the ea as a schematic with 25 fF on each small node
already gives 84.0 mV there. The attempts are in doc/notes/transitions_drawn.md and
doc/notes/wake_and_slew.md. The release overshoot (131.6 mV, ff_hot) stays above its 120 mV
stretch band, which needs more follower current than the 12 uA stretch figure leaves. Eight
small nodes of the ea and its total wiring are over their budget (Layout).
