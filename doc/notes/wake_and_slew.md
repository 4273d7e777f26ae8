# Sleep-to-load transitions: wake-up window and slew boost

The domain sleeps at zero load, wakes and takes its full load at once. Four rows of the
project's own look at that sequence: undershoot_after_enable (a 0 to 5 mA step 10, 15, 20, 30
and 45 us after EN), wake_zero_load, enable_pulse_recovery (a 1 us EN-low pulse at zero load)
and supply_fall_excursion (1.98 to 1.60 V in 5 us at zero load). With the ea as drawn before,
all four missed:

| Row | Bench | Worst | Where | Limit |
|---|---|---|---|---|
| undershoot_after_enable | step_wake | 270.8 mV | tt, step 20 us after EN | 250 mV |
| wake_zero_load | wake, iload=0 | 18.9 us | ss_cold | 10 us |
| enable_pulse_recovery | en_toggle, iload=0, tlow=1 us | 37.9 us | ss_cold | 10 us |
| supply_fall_excursion | line_fall | 94.0 mV | ff_hot | 60 mV |

These figures come from `signoff sim signoff/guest_rail.toml BENCH --corner CORNER` with ea, sac
and follower extracted as drawn before this change. Every later figure in this note comes from
the same command in a scratch copy of the netlists, with the ea as a schematic and sac and
follower extracted as drawn before. Each ea variant was netlisted into that copy. The final
schematic is xschem/ea.sch.

## Causes

**Step soon after EN.** While EN is low, C3 holds pg near VIN and VOUT at 0 V. When VOUT rises
by 1.2 V, C3 lifts pg about 0.6 V above VIN, where only MB1 (0.2 uA) drains it. In a debug run
at tt, pg was still 1.75 V (rest 1.37 V) 15 us after EN, so MB3 was off and the droop boost
could not answer the step. The replica node pv of the supply-step repair starts at VIN too and
needs about 8 us to fall to its rest level through MV1. While pv is high, MN2 sinks nothing,
so the dead zone at bx shrinks to MB4 alone.

**Light-load slew.** At zero load the sac leaves the ea a tail of about 0.2 uA, so GATE slews at
about 2 x 0.1 uA into Cc and the gate capacitance, 14 to 40 mV/us. Wake-up at zero load, the
return after an EN-low pulse (GATE was pulled to VIN) and a supply fall all need GATE to move
0.4 to 0.8 V.

**Supply fall.** In a debug run at ff_hot, GATE tracked VIN one to one through C4, yet VOUT
fell at 15 to 20 mV/us. As VIN falls, the pass array's VSD falls from 0.78 to 0.40 V and its
current drops by DIBL at L = 0.18 um, so at zero load GATE must fall faster than VIN.

## Attempts on the wake-up window (undershoot_after_enable)

1. **pg drained while a ramp is high.** A timer node tw is charged to VIN while EN is low
   (MW1) and discharged by one MB1 unit (MW2) into an nfet gate capacitor once the bias is up.
   An nfet on tw (W=0.42 L=2, in series with an EN switch) drained pg and an lvt nfet on tw
   held bx low. At tt, pg was pulled to 0.96 V, MB3 overpowered the hold (bx 0.27 V) and, when
   the ramp ended, bx rose to 0.54 V and VOUT overshot to 1.26 V. With the drain at L=8,
   step_wake at tt gave 136.3 / 150.0 / 153.7 / 158.0 mV at 10 / 15 / 20 / 30 us, but at ss_cold
   the weak drain did not keep up with VOUT's rise (pg 1.55 V at 9 us) and the window was over
   before it was: 237.7 mV at 15 us. The release of pg also left pv high, so bx rose at the end
   of the window.
2. **Sharp window, pg and pv drained.** Two inverters (MI1 to MI4) make a sharp signal w from
   tw. Tried first with a pfet gate capacitor (the window closed within 1 us of EN because
   the capacitor is small near VIN), then with pv tied to pg through a pfet switch. Both
   failed in debug runs at tt and ss_cold: with the strong drain of attempt 1, bx escaped its
   hold and VOUT rose to 1.5 to 1.8 V.
3. **Bounded drains, equal per unit.** pg is drained by MW4 (W=12 L=0.5 on vbn, a few uA)
   through the switch MW3, and pv by MW8 (half of MW4, as the replica is half of MB2) through
   MW6, both while w is high. pg and pv leave the window at the same level, so MN2 still cancels
   MB3 at bx while both recover. MW5 and MW7 hold bx and bu on tw itself, so the holds outlast w
   by about a microsecond. CW is W=8 L=8: the window closes 4 to 6 us after EN. This is the
   design. step_wake, every delay, all three corners: 132.3 to 165.0 mV, the worst being the
   settled undershoot at ff_hot (45 us). Met.

## Attempts on the slew boost (wake_zero_load, enable_pulse_recovery, supply_fall_excursion)

The boost adds tail current to the input pair only while one side of the pair carries a set
multiple of the other. Copies of M1's and M2's currents are compared at a node whose excess is
mirrored into the tail. Because the excess grows with the tail, the boost runs to its limit
(MSL) once it opens, and closes again when the ratio falls back. It reads only VFB and VREF
through the pair, never VIN.

1. **Copies at 1/8, ratio 1.5, gain 32, 1 um mirrors.** wake_zero_load 3.62 us (ss_cold), met.
   enable_pulse_recovery 13.3 us (ss_cold), supply_fall_excursion 68.3 / 93.9 / 108.6 mV
   (ff_hot / tt / ss_cold). The excess, a few nA, needed about 20 us to charge the 0.27 pF of
   the mirror gates. Gain 64 or a ratio of 1.25 changed little (65.7 to 69.9 mV at ff_hot).
2. **Small, short mirrors and a larger limit.** Mirrors of W=0.42 L=0.15, gain 64, MSL W=12:
   wake_zero_load 2.34 us, enable_pulse_recovery 8.6 us (ss_cold), supply_fall_excursion 57.4 /
   77.6 / 92.2 mV (ff_hot / tt / ss_cold). The up side at full limit made the 5 to 0 mA release
   ring (ringing_pct 28 to 55 %); with its own limit MSLB (W=1 L=1) it was 7.8 % at tt. C4 at
   31 x 31 um and a ratio of 1.25 brought ss_cold to 75.7 mV. Copies at 1/4 met the row (55.0 mV
   at ss_cold, 44.3 mV at tt) with iq 12.022 uA at tt, over the 12 uA stretch figure. A half-size
   replica to save current made the zero-load wake at ss_cold 10.17 us with 45.7 mV of overshoot,
   so it was dropped.
3. **Down side without its own M1 copy.** The down side now compares a copy of M1's current
   (MSA1, 2.5/4 of it) against a quarter of M2's taken from n3 (MSA2), so only MSA2's 25 nA flows
   at rest, and its excess reaches the tail through two small mirrors (MSA3 to MSA6, gain 64).
   The up side keeps copies at 1/8 (MSB1, MSB2). With mirrors at L=0.15 and a ratio of 2, the
   supply fall was 17 to 31 mV but phase margin at zero load, ff_hot, fell to 42.9 deg in
   sample 6: MSA3's leakage at 105 C, mirrored 64 times, opened the boost at rest (VOUT 2.8 mV
   low). L=0.5 cured that, but gain margin at 50 uA, ss_cold, fell to 5.56 dB in sample 2, where
   mismatch opened the boost. A ratio of 2.5 met every row at the three corners (supply fall
   48.4 / 45.1 / 51.6 mV), but at the corner crossings it gave 63.9 mV (ss, 105 C) and 61.1 mV
   (ff, 1.98 V, 105 C, RC high), because the ratio threshold grows with temperature. A C4 of
   36 x 36 um brought the first to 56.8 mV but cut the least phase margin at ff_hot to 52.5 deg
   and the gain margin to 11.3 dB, and a doubled MSL or a doubled second mirror changed nothing
   (64.0 and 64.1 mV). A ratio of 2.25 (MSA1 W=2.25) is the design: 58.4 and 56.0 mV at those
   two crossings, and 23.3 dB of gain margin at ss_cold, 20 to 100 uA, 10 samples.

Schematic ea with the ratio at 2.25, C4 at 31 x 31 um and no leaks, three corners unless named:

| Row | Bench | Value | Limit |
|---|---|---|---|
| undershoot_after_enable | step_wake, 10 to 45 us | 165.0 mV worst (ff_hot, 45 us) | 250 |
| wake_zero_load | wake, iload=0 | 1.12 / 2.13 / 0.63 us (tt / ss_cold / ff_hot) | 10 |
| enable_pulse_recovery | en_toggle | 4.15 / 6.56 / 3.62 us | 10 |
| supply_fall_excursion | line_fall | 44.2 / 41.2 / 49.1 mV | 60 |
| wake_up | wake, 1 mA | 1.19 / 2.06 / 0.63 us | 10 |
| undershoot | step | 158.5 / 145.4 / 165.0 mV | 250 |
| line_transient (stretch) | line, zero load and 5 mA | 68.0 mV worst (ff_hot, zero load) | 120 |
| fast_ramp_overshoot (stretch) | ramp_fast, ff_hot | 12.3 mV | 120 |
| release_overshoot (stretch) | step | 125.7 mV worst (ff_hot) | 120, missed |
| iq_zero_load_stretch | iq, tt | 11.984 uA | 12 |
| phase_margin, phase_margin_between | loop, 16 loads, 10 samples | 61.9 deg worst (ff_hot, 300 uA, sample 2) | 45 |
| gain_margin | loop, 16 loads, 10 samples | 12.10 dB worst (ff_hot, 500 uA, sample 4) | 10 |
| vout_error | vout, 20 samples, 1.6 and 1.98 V | 1.26 % worst (ss_cold, 1.6 V) | 3 |

With the ratio at 2.5 (the run before the last change), psrr_100k was 28.3 dB worst (ss_cold),
supply_start 0.55 % worst and model_pm_agreement 0.05 deg at tt. The supply fall at the five
corner crossings was 31.7 to 58.4 mV (`make crossings` cases, run on the same scratch netlists).

## On the extracted ea

The drawn ea carries about 2.3 pF of wiring against 1.0 pF before, most of it on long tracks to
the metal1 spines. Three whole `signoff run signoff/guest_rail.toml` runs were made with it:

| Row | Run 1 (as first drawn) | Run 2 (za and xb leaks) | Run 3 (C4 22 x 22 um, design) | Schematic ea (table above) |
|---|---|---|---|---|
| wake_zero_load, ss_cold | 12.34 us | 12.32 us | 11.67 us | 2.13 us |
| enable_pulse_recovery, ss_cold | 10.60 us | 11.09 us | 13.51 us | 6.56 us |
| supply_fall_excursion, worst | 85.3 mV (ss_cold) | 85.3 mV (ss_cold) | 110.2 mV (ss_cold) | 49.1 mV |
| gain_margin, worst | met | 9.98 dB (ff_hot, 500 uA, sample 4) | 11.57 dB | 12.10 dB |
| phase_margin_between, worst | met | 47.97 deg | 58.08 deg | 61.9 deg |

Lumped capacitors of the extracted size were added one group at a time to the schematic ea
(scratch netlists, ss_cold). The wiring on the slew boost's nodes (ya 74 fF, za 62 fF, xb
74 fF) alone took the supply fall from 41 to 82 mV: its onset current is a few nA, so a node
that must swing 0.5 V waits microseconds. The wiring on the window's inverter outputs (w
69 fF, wn 97 fF) alone took the zero-load wake at ss_cold from 2.1 to 10.5 us. A debug run
showed za left at 0.44 V 13 us after wake-up, where the diode MSA5 alone drains it only
slowly, so the boost stayed half open. MSA7 and MSB5 (about 10 nA on vbn) now pull za and xb
to VSS; with the lumped caps they brought the wake back to 3.6 us, but not on the drawn ea.
A hold of bx and bu on a second, slower ramp did not help either (13.1 us). With C4 at 31 x 31 um
the drawn ea lost the gain-margin row (9.98 dB), so C4 went back to 22 x 22 um, which costs
the supply fall 25 mV.

The three rows stay in signoff/pending with these figures. Shortening ya, za, w and wn in the
drawing, the cause found above, was not tried.

## The load-step kick

On the 0 to 5 mA step VOUT first rises above its level before the step while the load is still
rising (step prints kick_mv). As drawn before it was 50.0 mV at tt (extracted ea). With this ea
it is 33.1 / 20.2 / 50.7 mV (tt / ss_cold / ff_hot, schematic ea). A limit on MB6's pull-down
was tried as a source device on vbn:

| MB6 limit | Undershoot tt / ff_hot | Kick tt / ff_hot |
|---|---|---|
| none | 158.5 / 165.0 mV | 33.1 / 50.7 mV |
| W=16 L=0.5 | 251.0 / 213.6 mV | 0 / 17.9 mV |
| W=40 L=0.5 | 220.8 / 195.0 mV | 23.3 / 42.9 mV |
| W=80 L=0.5 | 195.0 / 179.5 mV | 46.1 / 54.5 mV |

The kick falls only as fast as the undershoot grows, so no limit was taken, and the kick stays
a printed figure.

## Not run

Mismatch samples were run for loop and vout only, not for the transient benches. The corner
crossings of the new benches on the extracted core are in doc/crossings.md.
