# Corner crossings

`make crossings` (scripts/crossings.sh) runs each block bench, and the regulator's step and vout
benches, once at five crossings of the locked corners, outside CI. The first three use
`signoff sim signoff/guest_rail.toml BENCH --corner C --at ...`, keeping the corner's resistors and
capacitors; the last two use signoff/crossings/passives.toml, which adds two corners with the
passives swapped against the transistors. All figures are from the schematic netlists.

Run recorded here: 2026-12-24, after the droop boost went into the ea. Every run produced its
figures and every row that the benches feed (undershoot, undershoot_hot, vout_error,
vout_typical) was met; nothing needed mending. The step bench at ss_cold_rc_low and
ff_hot_rc_high also ran the 105 C case of undershoot_hot (196.2 and 183.4 mV).

| Bench | Crossing | Figures (nominal devices) |
|---|---|---|
| bias_block | ss, 1.6 V, 105 C, RC high | bias_on_ua 0.9996, start_us 0.09253, off_ua 0.0001475 |
| bias_block | ff, 1.98 V, -40 C, RC low | bias_on_ua 1.026, start_us 0.03819, off_ua 2.284e-05 |
| bias_block | ff, 1.6 V, 105 C, RC low | bias_on_ua 1.278, start_us 0.06976, off_ua 0.0002209 |
| bias_block | ss, 1.6 V, -40 C, RC low | bias_on_ua 0.8685, start_us 0.09881, off_ua 1.744e-05 |
| bias_block | ff, 1.98 V, 105 C, RC high | bias_on_ua 1.262, start_us 0.04347, off_ua 0.0002336 |
| ea_block | ss, 1.6 V, 105 C, RC high | ea_iq_ua 1.117, undershoot_mv 197.8, pm_deg_0ma 75.38, pm_deg_5ma 91.66, gate_headroom_mv_0ma 425.5 |
| ea_block | ff, 1.98 V, -40 C, RC low | ea_iq_ua 1.501, undershoot_mv 136.1, pm_deg_0ma 70.38, pm_deg_5ma 88.83, gate_headroom_mv_0ma 700.1 |
| ea_block | ff, 1.6 V, 105 C, RC low | ea_iq_ua 1.32, undershoot_mv 188.4, pm_deg_0ma 69.95, pm_deg_5ma 89.14, gate_headroom_mv_0ma 325.9 |
| ea_block | ss, 1.6 V, -40 C, RC low | ea_iq_ua 1.201, undershoot_mv 148.9, pm_deg_0ma 76.33, pm_deg_5ma 89.49, gate_headroom_mv_0ma 823.5 |
| ea_block | ff, 1.98 V, 105 C, RC high | ea_iq_ua 1.373, undershoot_mv 174.2, pm_deg_0ma 69.36, pm_deg_5ma 91.03, gate_headroom_mv_0ma 291.2 |
| sac_block | ss, 1.6 V, 105 C, RC high | threshold_load_ua 178.3, aux_0 0.009157, aux_5 0.9891, fol_0 0.9896, fol_5 7.22e-05 |
| sac_block | ff, 1.98 V, -40 C, RC low | threshold_load_ua 229.6, aux_0 0.002458, aux_5 0.9883, fol_0 0.9945, fol_5 0.0002934 |
| sac_block | ff, 1.6 V, 105 C, RC low | threshold_load_ua 215.6, aux_0 0.009921, aux_5 0.9911, fol_0 0.9899, fol_5 0.0005584 |
| sac_block | ss, 1.6 V, -40 C, RC low | threshold_load_ua 242.4, aux_0 0.002122, aux_5 0.969, fol_0 0.9855, fol_5 0.001016 |
| sac_block | ff, 1.98 V, 105 C, RC high | threshold_load_ua 169.1, aux_0 0.01391, aux_5 0.9992, fol_0 0.9919, fol_5 6.52e-05 |
| follower_block | ss, 1.6 V, 105 C, RC high | idle_ua 6.841, floor_ua 4.15, corner_khz 21 |
| follower_block | ff, 1.98 V, -40 C, RC low | idle_ua 7.065, floor_ua 4.269, corner_khz 27.85 |
| follower_block | ff, 1.6 V, 105 C, RC low | idle_ua 7.84, floor_ua 4.596, corner_khz 24.83 |
| follower_block | ss, 1.6 V, -40 C, RC low | idle_ua 6.113, floor_ua 3.872, corner_khz 33.42 |
| follower_block | ff, 1.98 V, 105 C, RC high | idle_ua 7.84, floor_ua 4.596, corner_khz 19.21 |
| step | ss, 1.6 V, 105 C, RC high | undershoot_mv 204.6, overshoot_mv 159, ringing_pct 0.22 |
| step | ff, 1.98 V, -40 C, RC low | undershoot_mv 139.4, overshoot_mv 110.5, ringing_pct 0.2568 |
| step | ff, 1.6 V, 105 C, RC low | undershoot_mv 189, overshoot_mv 141.9, ringing_pct 0.4078 |
| step | ss, 1.6 V, -40 C, RC low | undershoot_mv 157.7, overshoot_mv 112.2, ringing_pct 0.1748 |
| step | ff, 1.98 V, 105 C, RC high | undershoot_mv 183.4, overshoot_mv 164.5, ringing_pct 0.2078 |
| vout | ss, 1.6 V, 105 C, RC high | error_pct 0.504, vin_minus_gate_mv 415.3; vout_error with 20 mismatch samples a supply: 1.93995 % |
| vout | ff, 1.98 V, -40 C, RC low | error_pct 0.4345, vin_minus_gate_mv 697.7; vout_error with 20 mismatch samples a supply: 1.42476 % |
| vout | ff, 1.6 V, 105 C, RC low | error_pct 0.5415, vin_minus_gate_mv 338.9; vout_error with 20 mismatch samples a supply: 1.62568 % |
| vout | ss, 1.6 V, -40 C, RC low | error_pct 0.5441, vin_minus_gate_mv 808; vout_error with 20 mismatch samples a supply: 1.31733 % |
| vout | ff, 1.98 V, 105 C, RC high | error_pct 0.9928, vin_minus_gate_mv 295.6; vout_error with 20 mismatch samples a supply: 2.09893 % |

Not run at the crossings: the iq, loop, psrr, wake, ramp, off, sac and step_wake benches, which
run only at the three locked corners in CI.
