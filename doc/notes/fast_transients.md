# Fast transients: supply step, fast supply ramp and load release

The regulator holds VOUT with the ea driving GATE against Cc (C1, about 4.1 pF to VOUT), and at
zero load the pass array carries only the follower, divider and sac currents (about 7 uA at tt),
so the 200 pF on VOUT has almost nothing to discharge it. Three stretch rows of the project's own
ask that VOUT stay within 120 mV on fast events. As first built, all three missed in the whole
`signoff run` (ea, sac and follower extracted):

| Row | Bench | Worst | Where | Least |
|---|---|---|---|---|
| line_transient | line, 1.6 to 1.98 V and back in 1 us | 327.6 mV | ss_cold, zero load | 221.6 mV |
| fast_ramp_overshoot | ramp_fast, VIN from 0 V in 10 us, EN tied to VIN | 324.8 mV | ff_hot | 13.3 mV |
| release_overshoot | step, 5 to 0 mA in 1 us | 138.0 mV | ff_hot | 129.3 mV |

**Runs.** Every figure below comes from `signoff sim signoff/guest_rail.toml BENCH --corner CORNER`
(with `--samples 0` unless samples are named) in a scratch copy of the netlists. Where the ea or
the follower was changed, its `[[cell]]` entry was taken out of the copy's configuration, so that
block is simulated from its schematic while the other drawn blocks stay extracted. Each table
names the netlist. The schematic ea as built (extracted sac and follower) is the reference for
every change to the ea:

| Figure | Extracted ea (as built) | Schematic ea (as built) |
|---|---|---|
| line, ss_cold, zero load | 327.6 mV (rise; fall 137.2 mV) | 268.6 mV (rise; fall 133.8 mV) |
| line, tt, 5 mA | 245.7 mV | 207.4 mV |
| ramp_fast, ff_hot | 324.8 mV | 247.4 mV |
| release (step), ff_hot / tt / ss_cold | 138.0 mV at ff_hot | 134.5 / 131.7 / 127.1 mV |
| undershoot (step), ff_hot | 197.4 mV | 182.4 mV |
| undershoot_wake (step_wake), ss_cold | 245.9 mV | 243.5 mV |
| iq, tt | 11.64 uA | 11.64 uA |
| phase margin, 0 / 5 mA, tt | | 69.9 / 90.6 deg |
| phase margin, ff_hot, 250 uA / gain margin, 500 uA | | 70.4 deg / 15.2 dB |
| wake, ss_cold | 4.07 us | 3.93 us |

## Cause

**Supply rise.** The droop boost senses VIN minus VOUT: its diode MB2 sits on VIN and C3 holds pg
to VOUT. A rising VIN therefore looks to it exactly like a falling VOUT. On the 1 us step at
ss_cold, zero load (line, extracted), bx rose to 0.59 V within 0.4 us and to 0.68 V at the end
of the edge, MB6 pulled GATE down from 0.807 to 0.765 V while VIN rose, the supply
current reached 280 uA and VOUT followed VIN up to 1.527 V. It then fell only at the 2 uA or so that the follower and divider draw, and took
about 30 us to return. In tracking, MB2 must supply C3 dVIN/dt, so MB3 carries about 2.5 times
(I0 + C3 dVIN/dt). By that estimate, even the 10 us ramp of ramp_fast (0.2 V/us) gives MB3 about
2.5 uA against the 1 uA dead zone. In ramp_fast at ff_hot (extracted), bx held 0.33 to 0.55 V
from 8 to 11 us, while GATE stayed 0.55 V under VIN and VOUT passed 1.2 V at 7 us and went on to
1.525 V. With MB6 disconnected (diagnostic,
schematic ea), ramp_fast fell to 49.8 mV and the line rise fell to 209.0 mV, while undershoot rose
to 295.3 mV.

What remains of the line rise is GATE. Its ea outputs are current sources (M5 from VIN, M8 and
M16 to VSS), and Cc ties it to VOUT, so GATE moves by only about a quarter of a VIN step. The pass
array's VSG grows by most of the step, and at zero load the ea's output current of about 0.1 uA
cannot slew Cc in time.

**Supply fall.** This is the same mechanism in reverse. GATE stays up, the pass array turns off and
VOUT sags at 15 to 20 mV/us while the ea slews GATE down with about 0.15 uA. The minimum came
9 us after the edge (133.8 mV at ss_cold, zero load, schematic ea). The droop boost is blind
during this time because pg lags above VIN minus its VSG for several microseconds.

**Load release.** At ff_hot, GATE rose from 1.31 to 1.58 V between 80.8 and 81.2 us while VOUT
rose 100 mV. The pass array is still carrying current after the load has gone. The droop boost
has no part in it (134.3 mV with MB6 disconnected). At 5 mA the sac has taken the follower's tail
(fol at 0.09 V), so M21 starts from a lower idle current than at zero load. Between 11 and 14 mV of
the figure is the load regulation between the 5 mA level, from which it is measured, and the
zero-load level.

## Attempts

**1. Capacitor from VIN to GATE.** Six 30 x 30 um cap_mim_m3_1 units (10.9 pF, MF=6) were placed
in the pass array (schematic) between GATE and VIN. The ea was extracted. In this attempt, GATE had
to be moved by the droop boost, the ea and the release through three times its former
capacitance, while the misfiring MB6 still pulled it down on the supply rise. Dropped.

| line, ss_cold, 0 | ramp_fast, ff_hot | release, ff_hot | undershoot, ff_hot |
|---|---|---|---|
| 327.2 mV (fall 158.6 mV) | 249.7 mV | 304.9 mV | 281.6 mV, over 250 |

Not run for this attempt: line at 5 mA, iq, loop, wake.

**2. Replica detector cancelling the boost's supply response.** A copy of the detector diode with
its capacitor to VSS sees dVIN/dt alone. MV1 (nfet_01v8 W=1.6 L=4 on vbn, one MB1 unit) biases pv.
MV2 (pfet_01v8_lvt W=4 L=2, diode from VIN) and CV (31 x 31 um, pv to VSS) match one of the two
MB2/C3 halves. MV3 (one MB2 unit) mirrors pv into the diode MN1 (nfet_01v8 W=1 L=2), and MN2
(five MN1 units) sinks the same current from bx as MB3 gives it. Because MN2 also sinks MB3's idle
current, MB4 went from W=16 to W=6.4 (four MB1 units), so the sink at bx is the same as before.
The ea was simulated as a schematic.

| Figure | Value |
|---|---|
| line, ss_cold, 0 / tt, 5 mA | 210.7 mV (fall 133.8 mV) / 37.3 mV |
| ramp_fast, ff_hot | 53.9 mV, met |
| release, ff_hot | 134.2 mV |
| undershoot, ff_hot / step_wake, ss_cold | 165.2 / 243.4 mV |
| iq, tt | 11.88 uA |
| phase margin 0 / 5 mA (tt, ss_cold, ff_hot) | 69.9 / 90.3, 71.1 / 92.0, 69.5 / 87.9 deg |
| wake, ss_cold | 4.00 us |

The attempt met ramp_fast and the line step at 5 mA. It left the zero-load line and the release
open. It was kept as the base of the later attempts. With a half-size replica (MV1 W=0.8,
MV2 and MV3 W=2, CV 22 x 22 um, MN2 ten units) iq saved about 0.12 uA, but undershoot at ff_hot
rose to 178.0 mV, so the full-size replica stayed.

**3. Attempt 2 with the capacitor of attempt 1.** 10.9 pF from GATE to VIN, ea schematic: line
127.5 mV at ss_cold, zero load (43.2 mV at tt, 5 mA), ramp_fast 49.7 mV, release 305.4 mV and
undershoot 252.3 mV at ff_hot. The undershoot row broke, so this was dropped. A passive
GATE-VIN capacitor large enough for the line step costs the load step more than it gains.

**4. Active feed-forward of VIN onto GATE.** This is attempt 2 with two paths that move GATE with
VIN without loading it:

- Rise path. MV4 (pfet_01v8_lvt W=2 L=2, gate pv) feeds bu, where MV5 (nfet_01v8 W=2 L=4 on vbn)
  is a dead zone of about twice MV4's idle current. The excess goes through the diode MV6
  (nfet_01v8 W=1 L=0.5) and MV7 (two MV6 units) into the diode MV8 (pfet_01v8 W=2 L=1 from VIN),
  and MV9 (three MV8 units) pulls GATE up. The chain is off at rest.
- Fall path. M8 becomes a cascode (nfet_01v8_lvt W=10 L=0.5, gate n3, source sv), and M8B
  (nfet_01v8 W=1 L=2, gate n3) sinks its former current from sv. C4 from sv to VIN pulls sv down
  on a VIN fall, so the cascode carries C4 times the fall from GATE.

The first cut used pfet_01v8_lvt W=2 L=0.5 for MV8 and MV9. At ff_hot MV9 leaked 0.17 uA at zero
VSG, which is more than the ea's output current, and VOUT settled at 1.162 V. The standard pfet
L=1 removed this. A standard-nfet cascode (M8B W=1.3, C4 45 x 45 um) cost 5 mV on step_wake
(248.9 mV at ss_cold) because M8B left saturation during the droop. The lvt cascode gave
239.7 mV. A cascode gated by VREF made the release worse (156.2 mV), because M8 then kept
conducting while C4 charged. A separate cascode branch on vbn, with M8 halved, dropped the ea's
zero-load gain to 31 to 39 dB and VOUT at tt, 5 mA to 1.175 V. Both were dropped.

With C4 at 45 x 45 um (4.1 pF), ea schematic:

| Figure | Value |
|---|---|
| line, ss_cold, 0 / tt, 5 mA | 59.2 mV (fall 33.1 mV) / 13.0 mV |
| ramp_fast, ff_hot | 12.1 mV |
| release, ff_hot | 127.9 mV |
| undershoot, ff_hot / step_wake, ss_cold | 165.1 / 239.7 mV |
| iq, tt | 11.95 uA |
| phase margin 0 / 5 mA (tt, ss_cold, ff_hot) | 71.3 / 97.9, 72.8 / 98.6, 70.8 / 96.1 deg |
| ff_hot, nominal: phase margin at 250 uA / gain margin at 500 uA | 47.4 deg / 11.7 dB |
| ff_hot, 10 samples at 0, 50 and 250 uA: phase margin | 37.1 deg at 250 uA (sample 9), three of 30 under 45 |
| vout, 20 samples, three corners, 1.6 and 1.98 V | 1.34 % |

The phase margin between the locked loads broke. M8's small transconductance against C4 puts a
pole-zero pair in half of the ea's output path near the loop's crossover at 200 to 300 uA. C4 was
reduced:

| C4 | Line fall, ss_cold, 0 | Phase margin at 250 uA, ff_hot | Gain margin at 500 uA, ff_hot |
|---|---|---|---|
| 45 x 45 um (4.1 pF) | 33.1 mV | 47.4 deg | 11.7 dB |
| 31 x 31 um (1.9 pF) | 83.0 mV | 68.0 deg | 13.2 dB |
| 22 x 22 um (0.97 pF) | 109.9 mV | 73.0 deg | 14.7 dB |
| none (schematic ea as built) | 133.8 mV | 70.4 deg | 15.2 dB |

**5. Attempt 4 with C4 at 22 x 22 um.** This is the version to carry into the design (ea schematic,
sac and follower extracted):

| Row and bench | Corners | Value | Limit |
|---|---|---|---|
| line_transient, line | ss_cold / tt / ff_hot, zero load | 109.9 / 100.3 / 94.9 mV | 120 (stretch), met |
| line_transient, line | tt / ss_cold / ff_hot, 5 mA | 29.3 / 37.6 / 23.5 mV | 120, met |
| fast_ramp_overshoot, ramp_fast | ff_hot / tt / ss_cold | 12.6 / 16.2 / 3.6 mV | 120 (stretch), met |
| release_overshoot, step | ff_hot / tt / ss_cold | 131.5 / 128.7 / 124.2 mV | 120 (stretch), missed |
| undershoot, step | ff_hot / tt / ss_cold | 165.1 / 158.7 / 145.5 mV | 250 |
| undershoot_hot, step at 105 C | ss / tt / ff devices | 185.4 / 174.3 / 165.1 mV | 250 |
| undershoot_wake, step_wake | ss_cold / ff_hot / tt | 240.8 / 164.5 / 157.7 mV | 250 |
| iq_zero_load, iq | tt | 11.95 uA (0.05 uA under 12) | 30 (stretch 12) |
| phase_margin and phase_margin_between, loop, 16 loads, 10 samples | three corners | 67.4 deg worst (ff_hot, 250 uA, sample 9) | 45 |
| gain_margin, loop, 16 loads, 10 samples | three corners | 14.2 dB worst (ff_hot, 500 uA, sample 9) | 10 |
| vout_error, vout, 20 samples, 1.6 and 1.98 V | three corners | 1.34 % (ss_cold, 1.6 V, sample 6) | 3 |
| wake_up, wake | ss_cold / tt / ff_hot | 4.06 / 2.22 / 1.16 us | 10 |
| psrr_100k, psrr | three corners | 25.7 dB worst (ss_cold) | 20 |
| supply_start, ramp | three corners | 0.55 % worst (ss_cold) | 3 |

On the 1 us rise at ss_cold (line, zero load), bx now stays under 0.11 V and GATE rises 0.37 V
with VIN, and VOUT peaks at 1.256 V. The pull-up slightly overshoots, so VOUT dips to 1.159 V
9 us later. The fall is still the larger excursion, with its minimum 7 us after the edge. The
release is about 3 mV lower at each corner than with the schematic ea as built.

**6. Follower M21 doubled (release).** M21 went from 8 to 16 units (follower schematic), so its
idle current doubles. With the ea of attempt 5, release was 115.9 / 113.8 / 111.0 mV (ff_hot, tt,
ss_cold), met, and iq was 17.73 uA. With the ea of attempt 4, release was 112.9 mV at ff_hot and
the other figures were: iq 17.73 uA, phase margin 75.6 to 76.5 deg at zero load and 96.1 to
98.5 deg at 5 mA, wake 3.73 us and step_wake 226.5 mV at ss_cold. M21 alone carries 5.7 of the
11.7 uA at tt (schematic, iq bench), and the overshoot falls by only about 2 mV for each 0.7 uA
unit. The row is met only by giving up the 12 uA stretch figure, 5.8 uA over attempt 5, so this
was not taken.

**7. Overshoot sink in the follower (release).** MX1 (pfet_01v8_lvt, gate gf, source VOUT) sees
the same fast rise of VOUT against the filtered gf as M21 does. It feeds nx, where MX2 (nfet_01v8
L=2 on vbn) is a dead zone of about twice MX1's idle current. The excess goes through the diode
MX3 into MX4, which sinks current from VOUT. Follower schematic:

| MX1 W | MX2 W | MX3 / MX4 | M21 units | ea | Release, ff_hot | iq, tt |
|---|---|---|---|---|---|---|
| 1 | 3.2 | W=1 L=0.5 / 32 units | 8 | attempt 4 | 118.9 mV | 12.26 uA |
| 1 | 3.2 | W=1 L=0.5 / 32 units | 8 | attempt 5 | 121.7 mV (117.7 tt, 112.6 ss_cold) | 12.26 uA |
| 0.5 | 1.6 | W=1 L=0.5 / 64 units | 8 | attempt 4 | 124.7 mV | |
| 0.5 | 1.6 | W=1 L=0.25 / W=2 L=0.25, 16 units | 8 | attempt 4 | 121.8 mV | |
| 1 | 3.2 | W=1 L=0.25 / W=2 L=0.25, 8 units | 8 | attempt 4 | 121.6 mV | |
| 1 | 3.2 | W=1 L=0.5 / 32 units | 7 | attempt 4 | 120.4 mV | 11.54 uA |
| 1 | 3.2 | W=1 L=0.5 / 64 units | 7 | attempt 4 | 122.3 mV | 11.54 uA |
| 2 | 6.4 | W=1 L=0.5 / 32 units | 7 | attempt 4 | 125.3 mV | 11.67 uA |
| 2 | 6.4 | W=1 L=0.5 / 32 units | 8 | attempt 4 | 123.7 mV | 12.39 uA |
| 1 | 2.4 on fol | W=1 L=0.5 / 32 units | 8 | attempt 4 | 121.4 mV | 12.27 uA |

With the first line (attempt 4 ea), the other figures were: line 56.2 mV, ramp_fast 11.1 mV,
undershoot 164.2 mV, phase margin 71.5 to 73.0 deg at zero load and 95.8 to 98.4 deg at 5 mA,
wake 3.66 us and step_wake 246.8 mV (ss_cold). The sink gains at most about 9 mV. More MX4 units
slow nx, and a larger MX1 gives no more excess once the dead zone scales with it. Near 120 mV no
version met the row with iq under 12 uA, so this was not taken.

**8. VOUT rise coupled into the feed-forward chain (release).** A capacitor from VOUT to bu (ea of
attempt 4, schematic) was meant to drive MV9 on a fast VOUT rise. At 31 x 31 um the release was
127.7 mV and wake was 5.38 us (ss_cold). At 45 x 45 um the release was 127.7 mV and wake was
7.65 us. MV9 turns on too late in the release, while the chain fights every wake-up. Dropped.

## Result

Attempt 5 meets line_transient (109.9 mV worst) and fast_ramp_overshoot (16.2 mV worst). In
these runs it kept every binding row and the 12 uA stretch figure. To carry it into ea.sch, make
these changes to the ea (values as netlisted, default nf=1 geometry):

| Device | Nodes (d g s b) | Type | Size | Purpose |
|---|---|---|---|---|
| MB4 | bx vbn VSS VSS | nfet_01v8 | W=6.4 L=4 (four MB1 units, was W=16) | dead zone, with MN2 |
| MV1 | pv vbn VSS VSS | nfet_01v8 | W=1.6 L=4 | replica bias, one MB1 unit |
| MV2 | pv pv VIN VIN | pfet_01v8_lvt | W=4 L=2 | replica diode, one MB2 unit |
| CV | pv VSS | cap_mim_m3_1 | W=31 L=31 | replica of one C3 unit, to VSS |
| MV3 | na pv VIN VIN | pfet_01v8_lvt | W=4 L=2 | replica output |
| MN1 | na na VSS VSS | nfet_01v8 | W=1 L=2 | |
| MN2 | bx na VSS VSS | nfet_01v8 | W=1 L=2, five units | cancels MB3's response to VIN |
| MV4 | bu pv VIN VIN | pfet_01v8_lvt | W=2 L=2 | VIN-rise signal |
| MV5 | bu vbn VSS VSS | nfet_01v8 | W=2 L=4 | dead zone of the rise path |
| MV6 | bu bu VSS VSS | nfet_01v8 | W=1 L=0.5 | |
| MV7 | pu bu VSS VSS | nfet_01v8 | W=1 L=0.5, two units | |
| MV8 | pu pu VIN VIN | pfet_01v8 | W=2 L=1 | |
| MV9 | GATE pu VIN VIN | pfet_01v8 | W=2 L=1, three units | pulls GATE up on a VIN rise |
| M8 | GATE n3 sv VSS | nfet_01v8_lvt | W=10 L=0.5 (was nfet_01v8 W=1 L=2 to VSS) | cascode |
| M8B | sv n3 VSS VSS | nfet_01v8 | W=1 L=2 | former M8 |
| C4 | sv VIN | cap_mim_m3_1 | W=22 L=22 | pulls GATE down on a VIN fall |

Keep MV8 and MV9 on the standard pfet. The lvt device leaks enough at ff_hot to pull VOUT 3 % low.
Matching follows the droop detector. Place MV2 and MV3 in the row of MB2 and MB3, MV1 with MB1
and MB4, and MN1 among the MN2 units. When disabled, vbn is low, pv floats to VIN and the chain is
off, and M13 still holds n3, M8 and M8B off.

**Cost.** In the schematic, iq at tt rose from 11.64 to 11.95 uA (the replica 0.24 uA and the rise
path 0.07 uA), 0.05 uA under the stretch figure. CV and C4 add 1445 um2 of MIM,
against the ea's 8158 um2. The new devices add about 61 um2 of gate area, and MB4 gives back 38 um2.
Against the extracted whole run, the worst phase margin moved from 67.5 to
67.4 deg (250 uA, ff_hot), gain margin from 13.8 to 14.2 dB, vout_error from 1.68 to 1.34 % and
supply rejection from 23.3 to 25.7 dB, with this ea as a schematic. step_wake at
ss_cold went from 243.5 to 240.8 mV (schematic ea, both). The drawn ea must be redrawn. These
figures are schematic, and the extracted ea added between 2 and 60 mV to these rows before. The
line row at ss_cold has 10 mV in hand and step_wake 9 mV, so both must be checked on the extracted
ea.

**release_overshoot** stays out of reach within the 12 uA stretch figure. Doubling M21 meets it
(115.9 mV worst, schematic follower) but costs 5.8 uA at zero load. The overshoot sink and the
coupled VOUT rise fell short, as did the ea changes. Attempts 2, 4 and 5 on the ea, 6 and 7 on the
follower, and 8 are its recorded attempts.

**Not run.** The whole `signoff run` with these netlists, any extraction of the changed ea or
follower, the corner crossings, and mismatch samples for the step, line and ramp_fast benches.

## In the drawn ea

Attempt 5 is now drawn in the ea, with C4 at 22 x 22 um, together with the wake-up window and the
slew boost of doc/notes/wake_and_slew.md. In the whole `signoff run signoff/guest_rail.toml` with
ea, sac and follower extracted, line_transient is 111.3 mV worst (ss_cold, zero load) and
fast_ramp_overshoot 18.5 mV worst (ss_cold), both within 120 mV. release_overshoot is 132.9 mV
(ff_hot) and stays open.
