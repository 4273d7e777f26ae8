# Corner crossings

`make crossings` (scripts/crossings.sh) runs each block bench, and the regulator's step, vout,
wake and loop benches, once at five crossings of the locked corners, outside CI. The first three
use `signoff sim signoff/guest_rail.toml BENCH --corner C --at ...`, keeping the corner's
resistors and capacitors; the last two use signoff/crossings/passives.toml, which adds two
corners with the passives swapped against the transistors. The loop bench runs at the sixteen
loads of the gain_margin row with nominal devices.

Run recorded here: 2026-12-25, after the feed-forward capacitor went into the divider and ea, sac
and follower were drawn. ea, sac and follower are simulated from their extracted layouts
(capacitance only), the other cells from their schematics. Every run produced its figures, and
every binding row and row of the project's own that these benches feed was met (undershoot,
undershoot_hot, vout_error, vout_typical, wake_up). The loop kept 69.1 deg and 14.3 dB or more at
every crossing and load. The stretch row release_overshoot missed its 120 mV at three crossings
(161.0 mV worst, ff, 1.98 V, 105 C, RC high), as it does at the locked corners. Nothing needed
mending. The step bench at ss_cold_rc_low and ff_hot_rc_high also ran the 105 C case of
undershoot_hot (212.8 and 206.5 mV), which the table leaves out.

| Bench | Crossing | Figures (nominal devices unless stated) |
|---|---|---|
| bias_block | ss, 1.6 V, 105 C, RC high | bias_on_ua 0.9996, start_us 0.09253, off_ua 0.0001475 |
| bias_block | ff, 1.98 V, -40 C, RC low | bias_on_ua 1.026, start_us 0.03819, off_ua 2.284e-05 |
| bias_block | ff, 1.6 V, 105 C, RC low | bias_on_ua 1.278, start_us 0.06976, off_ua 0.0002209 |
| bias_block | ss, 1.6 V, -40 C, RC low | bias_on_ua 0.8685, start_us 0.09881, off_ua 1.744e-05 |
| bias_block | ff, 1.98 V, 105 C, RC high | bias_on_ua 1.262, start_us 0.04347, off_ua 0.0002336 |
| ea_block | ss, 1.6 V, 105 C, RC high | ea_iq_ua 1.116, undershoot_mv 211.2, pm_deg_0ma 75.46, pm_deg_5ma 108.7, gate_headroom_mv_0ma 425.5 |
| ea_block | ff, 1.98 V, -40 C, RC low | ea_iq_ua 1.5, undershoot_mv 148, pm_deg_0ma 70.44, pm_deg_5ma 108, gate_headroom_mv_0ma 700.1 |
| ea_block | ff, 1.6 V, 105 C, RC low | ea_iq_ua 1.32, undershoot_mv 207.9, pm_deg_0ma 70.09, pm_deg_5ma 105.1, gate_headroom_mv_0ma 325.9 |
| ea_block | ss, 1.6 V, -40 C, RC low | ea_iq_ua 1.2, undershoot_mv 152.3, pm_deg_0ma 76.05, pm_deg_5ma 108.9, gate_headroom_mv_0ma 823.5 |
| ea_block | ff, 1.98 V, 105 C, RC high | ea_iq_ua 1.373, undershoot_mv 197.7, pm_deg_0ma 69.79, pm_deg_5ma 107.8, gate_headroom_mv_0ma 291.2 |
| sac_block | ss, 1.6 V, 105 C, RC high | threshold_load_ua 178.3, aux_0 0.009971, aux_5 0.99, fol_0 0.9894, fol_5 1.79e-05 |
| sac_block | ff, 1.98 V, -40 C, RC low | threshold_load_ua 229.7, aux_0 0.002654, aux_5 0.9892, fol_0 0.9951, fol_5 0.0003385 |
| sac_block | ff, 1.6 V, 105 C, RC low | threshold_load_ua 215.7, aux_0 0.01167, aux_5 0.9919, fol_0 0.9888, fol_5 0.0005197 |
| sac_block | ss, 1.6 V, -40 C, RC low | threshold_load_ua 242.5, aux_0 0.002326, aux_5 0.9703, fol_0 0.9862, fol_5 0.001157 |
| sac_block | ff, 1.98 V, 105 C, RC high | threshold_load_ua 169.2, aux_0 0.01633, aux_5 1, fol_0 0.9901, fol_5 1.045e-05 |
| follower_block | ss, 1.6 V, 105 C, RC high | idle_ua 6.842, floor_ua 4.151, corner_khz 20.78 |
| follower_block | ff, 1.98 V, -40 C, RC low | idle_ua 7.067, floor_ua 4.27, corner_khz 27.57 |
| follower_block | ff, 1.6 V, 105 C, RC low | idle_ua 7.842, floor_ua 4.598, corner_khz 24.6 |
| follower_block | ss, 1.6 V, -40 C, RC low | idle_ua 6.115, floor_ua 3.873, corner_khz 33.03 |
| follower_block | ff, 1.98 V, 105 C, RC high | idle_ua 7.842, floor_ua 4.598, corner_khz 19.02 |
| step | ss, 1.6 V, 105 C, RC high | undershoot_mv 217.1, overshoot_mv 155.8, ringing_pct 0.2211 |
| step | ff, 1.98 V, -40 C, RC low | undershoot_mv 160, overshoot_mv 108.3, ringing_pct 0.2652 |
| step | ff, 1.6 V, 105 C, RC low | undershoot_mv 208.7, overshoot_mv 139.1, ringing_pct 0.4253 |
| step | ss, 1.6 V, -40 C, RC low | undershoot_mv 165.8, overshoot_mv 109.3, ringing_pct 0.1766 |
| step | ff, 1.98 V, 105 C, RC high | undershoot_mv 206.5, overshoot_mv 161, ringing_pct 0.2101 |
| vout | ss, 1.6 V, 105 C, RC high | error_pct 0.5042, vin_minus_gate_mv 415.4; vout_error with 20 mismatch samples a supply: 1.656 % worst |
| vout | ff, 1.98 V, -40 C, RC low | error_pct 0.4335, vin_minus_gate_mv 697.8; vout_error with 20 mismatch samples a supply: 1.164 % worst |
| vout | ff, 1.6 V, 105 C, RC low | error_pct 0.54, vin_minus_gate_mv 338.9; vout_error with 20 mismatch samples a supply: 1.344 % worst |
| vout | ss, 1.6 V, -40 C, RC low | error_pct 0.5448, vin_minus_gate_mv 808; vout_error with 20 mismatch samples a supply: 1.06 % worst |
| vout | ff, 1.98 V, 105 C, RC high | error_pct 0.9917, vin_minus_gate_mv 295.7; vout_error with 20 mismatch samples a supply: 1.814 % worst |
| wake | ss, 1.6 V, 105 C, RC high | wake_us 2.243, inrush_ma 1.406 |
| wake | ff, 1.98 V, -40 C, RC low | wake_us 2.27, inrush_ma 1.517 |
| wake | ff, 1.6 V, 105 C, RC low | wake_us 1.365, inrush_ma 1.617 |
| wake | ss, 1.6 V, -40 C, RC low | wake_us 2.473, inrush_ma 1.376 |
| wake | ff, 1.98 V, 105 C, RC high | wake_us 1.965, inrush_ma 1.54 |
| loop | ss, 1.6 V, 105 C, RC high | least pm_deg 69.63 at 0 uA, least gm_db 15.38 at 400 uA, over sixteen loads |
| loop | ff, 1.98 V, -40 C, RC low | least pm_deg 70.73 at 0 uA, least gm_db 15.38 at 400 uA, over sixteen loads |
| loop | ff, 1.6 V, 105 C, RC low | least pm_deg 69.13 at 0 uA, least gm_db 14.27 at 500 uA, over sixteen loads |
| loop | ss, 1.6 V, -40 C, RC low | least pm_deg 70.24 at 0 uA, least gm_db 15.62 at 500 uA, over sixteen loads |
| loop | ff, 1.98 V, 105 C, RC high | least pm_deg 69.62 at 0 uA, least gm_db 15.41 at 400 uA, over sixteen loads |

Not run at the crossings: the iq, psrr, ramp, ramp_fast, line, off, sac and step_wake benches,
which run only at the three locked corners in CI.

## Model

The model bench (`scripts/crossings.sh model`) ran once at each of the five crossings with the
model as its equations, with the drawn ea, sac and follower extracted. It simulates its blocks and
the loop bench at the six locked loads itself, so each line compares the equations with the
transistors at that crossing. Every row it feeds was met, and the divider's noise check passed at
each. The largest differences fall at 200 uA at 105 C, where the equations read the margin high,
as at ff_hot (doc/notes/model_equations.md). Nothing needed mending.

| Crossing | pm_error_deg | noise_uvrms | model vout_error_pct |
|---|---|---|---|
| ss, 1.6 V, 105 C, RC high | 3.841 | 55.80 | 1.818 |
| ff, 1.98 V, -40 C, RC low | 1.177 | 47.87 | 1.684 |
| ff, 1.6 V, 105 C, RC low | 1.914 | 52.03 | 1.793 |
| ss, 1.6 V, -40 C, RC low | 1.266 | 47.89 | 2.008 |
| ff, 1.98 V, 105 C, RC high | 3.423 | 56.07 | 2.129 |

At the three crossings at 105 C the largest difference is at 200 uA: 78.21 against 74.37 deg (ss,
RC high), 74.79 against 72.88 deg (ff, 1.6 V) and 76.44 against 73.02 deg (ff, RC high), equations
against transistors.

## Transition benches with the repaired window

`scripts/crossings.sh en_toggle wake step_wake line_fall ea_block` ran once after the window's
end, the tail boost and the slew boost's leaks were repaired and the ea was redrawn compactly
(doc/notes/transitions_drawn.md), with ea, sac and follower extracted (capacitance only), the
same netlists as the sign-off run recorded in the README. en_toggle runs at zero load with EN low
for 0.2, 1, 5 and 20 us, and wake at zero load (the window's end) and at 1 mA. Figures are in us
for wake and en_toggle and in mV otherwise.

| Crossing | wake 0 / 1 mA | en_toggle recovery, 0.2 / 1 / 5 / 20 us | en_toggle excursion, worst | line_fall | step_wake, worst of 10 to 45 us | ea_block pm_deg_0ma, undershoot |
|---|---|---|---|---|---|---|
| ss, 1.6 V, 105 C, RC high | 1.42 / 1.46 | 5.69 / 0 / 1.89 / 10.38 | 36.2 (20 us) | 87.5 | 205.0 (45 us) | 75.8 deg, 194.5 mV |
| ff, 1.98 V, -40 C, RC low | 1.63 / 1.32 | 0 / 1.71 / 8.20 / 7.75 | 35.7 (20 us) | 61.4 | 151.6 (45 us) | 71.3 deg, 139.9 mV |
| ff, 1.6 V, 105 C, RC low | 0.83 / 0.85 | 1.31 / 0 / 0.81 / 2.02 | 42.1 (20 us) | 68.9 | 193.3 (45 us) | 70.3 deg, 196.2 mV |
| ss, 1.6 V, -40 C, RC low | 2.04 / 1.60 | 0.83 / 0 / 8.47 / 16.83 | 44.5 (20 us) | 78.9 | 160.2 (45 us) | 76.5 deg, 145.5 mV |
| ff, 1.98 V, 105 C, RC high | 1.17 / 1.19 | 1.75 / 0 / 0.80 / 2.99 | 34.6 (0.2 us) | 81.5 | 197.9 (45 us) | 70.3 deg, 179.8 mV |

wake_zero_load, wake_up, enable_pulse_excursion and undershoot_after_enable were met at every
crossing. The two rows in signoff/pending miss here as they do at ss_cold: enable_pulse_recovery
after the 20 us pulse at ss, 105 C (10.38 us) and at ss, -40 C, RC low (16.83 us), and
supply_fall_excursion at all five (87.5 mV worst). The case left unmended by the former run (VOUT
3.8 % low 10 us after EN at ss, -40 C, RC low) is gone: VOUT is within 2 % 2.04 us after EN at
zero load, and the step at 10 us gives 140.8 mV. The crossings with mismatch samples were not
run.

## Transition benches with the former drawing of the ea

`scripts/crossings.sh wake en_toggle line_fall step_wake ea_block` ran once with the redrawn ea,
sac and follower extracted (capacitance only), the same netlists as the sign-off run recorded in
the README. The en_toggle run at ss, 105 C first stopped because the layouts were being rebuilt by
another make target at the same time, and was run again alone. Figures are in us for wake and
en_toggle and in mV otherwise.

| Crossing | wake 1 mA / 0 | en_toggle, 1 us low, 0 | line_fall | step_wake, worst of 10 to 45 us | ea_block pm_deg_0ma, undershoot |
|---|---|---|---|---|---|
| ss, 1.6 V, 105 C, RC high | 1.38 / 1.33 | 12.49 | 95.7 | 227.5 (45 us) | 75.4 deg, 216.6 mV |
| ff, 1.98 V, -40 C, RC low | 1.25 / 1.35 | 7.82 | 92.4 | 169.0 (45 us) | 71.0 deg, 150.6 mV |
| ff, 1.6 V, 105 C, RC low | 0.81 / 0.79 | 5.63 | 74.9 | 217.5 (45 us) | 69.8 deg, 211.6 mV |
| ss, 1.6 V, -40 C, RC low | 6.73 / 11.50 | 11.05 | 107.5 | 179.8 (45 us), no value at 10 us | 76.1 deg, 158.3 mV |
| ff, 1.98 V, 105 C, RC high | 1.26 / 1.33 | 8.16 | 92.5 | 216.8 (45 us) | 69.9 deg, 210.0 mV |

The locked wake_up row (1 mA) was met at every crossing, 6.73 us at worst. The three rows in
signoff/pending miss here as they do at ss_cold: wake_zero_load at ss with RC low (11.50 us),
enable_pulse_recovery at three crossings (12.49 us worst), supply_fall_excursion at all five
(107.5 mV worst). One case is new and not mended: at ss, -40 C, RC low, VOUT is still 3.8 % low
(1.155 V) 10 us after EN at zero load, so the step_wake post refuses the step at 10 us as a run
that did not start. It is the same slow zero-load wake as wake_zero_load, and the later steps
from 15 us meet the undershoot_after_enable limit (179.8 mV at worst).

## The on-chip reference at the crossings

`scripts/crossings.sh ref_start ref_loop trim` ran once on the circuit of the CI run at 65fad01
(schematic reference), and the wake bench in internal mode (`--at refsel=1 --at iload=0,1e-3`)
ran at the same five crossings by hand with `signoff sim`, ea, sac and follower extracted. ref_loop
and trim ran without mismatch. The trim bench sets its own temperatures (-40, 27 and 105 C) and
supplies (1.60, 1.80 and 1.98 V), so only the process and the passives of a crossing bear on it:
its runs at ss 105 C and at ff -40 C and ff 1.6 V repeat the ss and ff runs.

| Crossing | reference_start, -3 / +3 sigma | reference_loop pm, ugf | trimmed VREF / VOUT error, code | wake internal 0 / 1 mA, overshoot |
|---|---|---|---|---|
| ss, 1.6 V, 105 C, RC high | 2.27 / 2.82 % | 66.1 deg, 142 kHz | 0.51 / 1.18 %, 15 | 7.48 / 7.44 us, 4.5 / 5.5 mV |
| ff, 1.98 V, -40 C, RC low | 2.21 / 2.96 % | 63.6 deg, 202 kHz | 0.51 / 1.19 %, 16 | 5.36 / 5.30 us, 3.8 / 1.8 mV |
| ff, 1.6 V, 105 C, RC low | 1.90 / 3.07 % | 67.5 deg, 157 kHz | as the line above | 4.34 / 4.37 us, 7.8 / 1.6 mV |
| ss, 1.6 V, -40 C, RC low | 2.11 / 2.99 % | 63.8 deg, 215 kHz | 0.47 / 1.18 %, 15 | 6.53 / 6.21 us, 56.1 / 50.2 mV |
| ff, 1.98 V, 105 C, RC high | 2.74 / 2.37 % | 66.1 deg, 135 kHz | 0.61 / 1.22 %, 16 | 7.12 / 7.15 us, 0.5 / 11.4 mV |

Every row of the reference met at every crossing (reference_start 5 %, reference_loop 45 deg,
trimmed_reference 1 % and trimmed_output 2 % without mismatch, wake_internal 10 us). One case is
noted and not mended: at ss, -40 C with low passives, VOUT overshoots 56.1 mV at zero load and
50.2 mV at 1 mA on the internal-mode wake-up, against 25.0 and 22.5 mV at ss_cold. No row limits
the wake-up overshoot; its cause was not traced. The crossings with mismatch were not run.
