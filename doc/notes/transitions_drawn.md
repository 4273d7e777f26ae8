# Transitions on the drawn ea: the window's end, the tail boost and the slew boost's leaks

The sleep-to-load sequence met its rows with the ea as a schematic and lost three of them once
the ea was drawn with 52 to 119 fF of wiring on its nanoampere nodes. The repair below was
designed against that wiring. Unless a figure names the extracted core, it comes from
`signoff sim signoff/guest_rail.toml BENCH --corner C` in a scratch copy of the project, with
the ea as a schematic netlist plus a lumped 25 fF to VSS on each of tw, w, wn, bx, bu, pu, na,
ya, za, xb, pg, pv, hd and hb (the wiring budget of the redraw), and sac and follower extracted
as drawn. The EN-low pulses are the en_toggle bench at zero load with `--at tlow=0.2e-6,1e-6,
5e-6,20e-6`.

## Circuit

| Part | Before | Now | Why |
|---|---|---|---|
| Holds on bx and bu (MW5, MW7) | lvt nfet, gate on the timer tw | standard nfet, gate on hd | hd is held at VIN by MH1 while the window is open and only starts to ramp down (MH2, one MB1 unit, into CH) once wn has risen, which is when w falls. The holds therefore release after the drains stop, by construction, about 2 us later at tt. |
| Tail boost (MT1, MT2) | none | ten M9 units (about 1 uA at tt) into the tail until hb has ramped down | hb is a second timer like hd (MH3, MH4, CH2 of about 1 pF), so the boost lasts about 11 us past the window (tt). The ea's output then settles on the boosted tail after a long EN-low pulse instead of on the zero-load tail of about 0.1 uA. |
| Slew-boost holds (MZ1, MZ2) | none | za and xb held at VSS while w is high | On the boosted tail the down boost lifted VOUT at up to 1 V/us after a long pulse and overshot by 80 mV (ff_hot); the ea then integrated the overshoot. |
| EN pull-up of GATE (M12) | W=1 L=0.5 | W=0.42 L=8 | GATE now rises to within 0.1 V of VIN about 3 us after EN falls (tt). A 0.2 or 1 us EN-low pulse leaves GATE near its level, so nothing has to bring it back from VIN. With EN low at rest GATE stays within 0.2 mV of VIN at 105 C (off bench). |
| Up-side leak (MSB5) | about 10 to 25 nA on vbn, against a copy of M1's current of 3 to 15 nA | removed | MSB2 already sinks 1.5/8 of M2's current against MSB1's 1/8 of M1's, so once the excess has gone xb is pulled down by a current that scales with the tail. The fixed leak held xb shut at zero load (ratio 9.5 at tt, never at ss_cold). |
| Down-side leak (MSA7) | W=0.42 L=8 on vbn | the same device on n3 | It now sinks about a tenth of M2's current. The down boost opens at a ratio near 2.4 at every corner instead of 2.25 to 2.64 as the fixed leak moved it with the tail. |

The window's drains (MW3, MW4, MW6, MW8) and its timer are unchanged. A trace of the cold
wake-up at ss_cold, zero load (the scratch netlist of this design, one `signoff sim` of a copy of
the en_toggle deck that saves the ea's nodes) shows w falling 6.4 us after EN and hd crossing
0.5 V 1.9 us later, when pv is 14 mV below its rest of 0.976 V (120 mV below before). VOUT stays
between 1.197 and 1.201 V from 5 us after EN through the window's end.

## Rows at the three corners

enable_pulse_recovery (us) and enable_pulse_excursion (mV) at zero load, EN-low pulses of 0.2,
1, 5 and 20 us. The excursion is the larger of the fall below VOUT's level at EN's return
and the rise above its settled level.

| Corner | Circuit | Recovery 0.2 / 1 / 5 / 20 us | Worst excursion |
|---|---|---|---|
| tt | before | 6.62 / 9.20 / 15.98 / 17.28 | 86.7 (20 us, rise) |
| tt | now | 1.12 / 0 / 9.58 / 9.49 | 37.8 (20 us, rise) |
| ss_cold | before | 7.24 / 11.90 / 20.40 / 21.27 | 97.8 (0.2 us, fall) |
| ss_cold | now | 0 / 0 / 3.48 / 13.56 | 29.2 (20 us, fall) |
| ff_hot | before | 4.15 / 4.18 / 4.03 / 3.48 | 77.0 (20 us, rise) |
| ff_hot | now | 1.26 / 0 / 0.51 / 1.67 | 47.4 (20 us, rise) |

On the same netlists: the wake-up at zero load is 1.90 / 4.26 / 1.88 us (tt / ss_cold / ff_hot)
with up to 37 mV of overshoot at ff_hot, and 1.68 / 3.03 / 0.89 us at 1 mA, slower than before
because the down boost is held during the window. iq is 11.9856 uA at tt (11.9859 before the
repair), undershoot 169.8 / 155.0 / 176.0 mV, undershoot_hot 185.2 mV at tt, and
undershoot_after_enable at most 176.4 mV (ff_hot, 15 us). supply_fall_excursion is 75.2 /
84.0 / 66.9 mV, as before the repair on the same netlists (75.3 / 84.2 mV at tt / ss_cold), so
the lumped 25 fF alone keep it over 60 mV.

## Attempts

The traces show the same sequence after every long pulse. GATE comes back from VIN, VOUT
overshoots by 20 to 30 mV (80 mV at ff_hot, where VOUT rises at 1 V/us), and the ea integrates
the overshoot: GATE climbs 0.15 to 0.3 V above its rest while VOUT can fall only at the
follower's sink rate (5 to 15 mV/us). Once the tail falls back to its zero-load value, GATE
needs more than 10 us to come down, and VOUT sags to the down boost's threshold, about 40 mV
below target and outside the 2 % band. After a short pulse GATE had been pulled to VIN by M12
with no input error to bring it back.

| # | Change | Recovery, worst (us) | Worst excursion (mV) |
|---|---|---|---|
| 1 | Holds on hd, leaks on n3 or removed, 1 uA tail boost while w is high | 11.75 tt, 19.57 ss_cold | 79.1 (ff_hot, 20 us) |
| 2 | As 1 with a 0.3 uA tail boost | 15.00 tt, 18.75 ss_cold | 80.0 (ss_cold, 0.2 us) |
| 3 | As 1, both slew boosts held shut while w is high | 12.23 tt, 16.97 ss_cold | 75.3 (ss_cold, 0.2 us) |
| 4 | As 3 with a 3 uA tail boost | 11.06 tt, 20.84 ss_cold | 83.8 (ff_hot, 20 us) |
| 5 | As 1, the down boost's ratio lowered to 1.29 while w is high (a switched extra copy of M2's current on ya) | 11.80 tt, 19.93 ss_cold | 81.6 (ff_hot, 20 us) |
| 6 | As 5 with 0.3 uA more tail while hd is high | 11.68 tt, 20.41 ss_cold | 83.7 (ff_hot, 20 us) |
| 7 | As 1 with the tail boost switched by hd (CH W=8), so it outlasts w by about 4 us | 12.66 tt, 19.99 ss_cold | 80.7 (ff_hot, 20 us) |
| 8 | As 1 with a clamp while w is high: a replica of four pass units against one MB1 unit pulls GATE down through a pfet while the replica carries less | 14.36 tt, 15.69 ss_cold | 80.7 (ff_hot, 20 us) |
| 9 | As 8 with four MB1 units | 17.58 tt | 140.7 (ff_hot, 5 us): the replica's drain sits far below VOUT, and DIBL at L=0.18 moves the clamp level below GATE's rest at tt and ff_hot |
| 10 | As 1 with the down boost's limit MSL halved (W=6) | 12.17 tt, 16.86 ss_cold | 69.9 (ss_cold, 0.2 us) |
| 11 | As 1 with the tail boost on a second timer hb (CH2 W=16) | 10.48 tt, 16.84 ss_cold | 80.7 (ff_hot, 20 us) |
| 12 | As 11 with both slew boosts held while w is high | 9.83 tt, 17.52 ss_cold | 75.8 (ss_cold, 0.2 us) |
| 13 | As 12 with a 2 uA tail boost | 16.08 tt, 14.09 ss_cold | 71.8 (ff_hot, 20 us) |
| 14 | As 12 with CH2 W=32 | 9.75 tt, 13.90 ss_cold | 75.9 (ss_cold, 0.2 us) |
| 15 | As 14 with the down boost free during the window | 10.30 tt, 13.63 ss_cold | 80.7 (ff_hot, 20 us) |
| 16 | As 14 with M12 W=0.42 L=8: the design | 9.58 tt, 13.56 ss_cold | 47.4 (ff_hot, 20 us) |
| 17 | As 16 with MH4 at L=8, the boost twice as long | 9.61 tt, 13.47 ss_cold | 49.3 (ff_hot, 20 us) |
| 18 | As 16 with the tail boost at 0.5 uA (MT2 W=4) | 5.98 tt, 19.28 ss_cold | 44.0 (ss_cold, 20 us) |
| 19 | As 16 with the up boost held until hb has ramped down | 9.61 tt, 13.53 ss_cold | 47.3 (ff_hot, 20 us) |
| 20 | As 16 with xb free in the window and an inverter on xb that opens the tail boost's path | 9.60 tt, 13.56 ss_cold | 47.1 (ff_hot, 20 us): xb is a diode node and stays below the inverter's threshold |

Attempts 8 and 9 show that a clamp on GATE's upward excursion would need its replica at VOUT's
drain voltage to track the pass array. The one case left is the return after a 20 us pulse at
ss_cold. There the boosted tail of about 0.5 uA brings GATE below its rest, VOUT overshoots by
25 mV and GATE winds up to 1.05 V (rest 0.81 V); VOUT sags to 1.168 V before the boosted loop
brings GATE back, and the return ends 13.5 us after EN. A smaller boost leaves VOUT sagging
longer after EN returns (attempt 18) and a larger one rings at tt (attempt 13).

## On the redrawn ea

The whole `signoff run signoff/guest_rail.toml` with the redrawn ea (1104 fF of wiring, eight
small nodes between 31.7 and 58.0 fF, doc/notes/layout_ea_redraw.md), sac and follower
extracted gave these figures of the rows above.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| enable_pulse_recovery, 0.2 / 1 / 5 / 20 us | 1.05 / 0 / 9.91 / 9.79 us | 0 / 0 / 3.68 / 13.99 us | 1.28 / 0 / 0.54 / 1.76 us | 10 us, missed at ss_cold, 20 us |
| enable_pulse_excursion, worst pulse | 39.2 mV (20 us) | 30.4 mV (20 us) | 50.0 mV (20 us) | 60 mV |
| wake_zero_load | 1.43 us | 3.14 us | 0.64 us | 10 us |
| supply_fall_excursion | 76.0 mV | 84.0 mV | 68.9 mV | 60 mV, missed |
| wake_up (1 mA) | 1.39 us | 2.62 us | 0.67 us | 10 us |
| undershoot_after_enable, worst delay | 177.4 mV | 163.4 mV | 190.2 mV | 250 mV |

The specification's rows that the transition circuitry had cost margin all came back: undershoot
190.2 mV worst (213.0 mV with the former drawing), gain margin 12.45 dB (11.57 dB), phase margin
67.6 deg at the locked loads and 67.7 deg between them (59.9 and 58.1 deg), all at ff_hot with
mismatch. The zero-load current is 11.9845 uA at tt (11.984 uA printed by the former run), and
every new path is switched by the window or its timers, so none of them draws current at rest.
The output error with mismatch rose from 1.20 % to 1.53 % (ss_cold, 1.6 V, sample 17), within
its 3 %. The same vout run with the ea as a schematic (25 fF lumps, this design) gives 1.20 % at
most at ss_cold and 1.6 V, and its sample 17 has both slew boosts shut (za 0.1 mV, xb 27 mV). The
mismatch draws of the extracted run follow the extracted devices, whose names and fingers
changed with the drawing; the cause was not traced further.

## With mismatch

`make mismatch` (scripts/mismatch.sh, signoff/crossings/mismatch.toml) ran once on the redrawn
ea: step_wake, en_toggle and line_fall with five mismatch samples at ss_cold and ff_hot, outside
CI. undershoot_after_enable was 193.3 mV at worst (ff_hot, 45 us, sample 1) and
enable_pulse_excursion 49.6 mV (ff_hot, 20 us, sample 4), both met. enable_pulse_recovery missed
in six of 40 cases: after the 20 us pulse at ss_cold in every sample (13.72 to 14.56 us) and
after the 5 us pulse at ss_cold in sample 4 (12.66 us). supply_fall_excursion missed in every
sample, 90.6 mV at worst (ss_cold, sample 3). The same run on the schematic ea with 25 fF lumps
before the tail boost's second timer (attempt 1) gave 187.7 mV, 20.63 us, 82.8 mV and 92.7 mV.
