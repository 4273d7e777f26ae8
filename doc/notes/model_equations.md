# Model equations against the loop bench

## Symptom

The model was a nodal network of every device's small-signal stamp. It agreed with the loop bench
within 0.02 to 0.36 deg, but only because it repeated ngspice's AC analysis on the same devices,
and it could not say which term set the margin. The textbook terms it printed beside the network
read the unity-gain frequency 1.5 to 2.7 times too high.

## Cause

The textbook estimate took Cc as C1 alone. C2, from VOUT into the source of M16, feeds the same
Miller current into GATE through M16 below G16 / C2, so the Miller capacitance is C1 + C2 (6.3 pF,
not 4.3 pF) over the band that matters. Near the crossing the follower's gate filter, the C2
buffer, the output node and the divider's feed-forward capacitor each move the phase by 2 to
40 deg, and below 200 uA the sac's inner loop makes the DC loop gain negative.

## Fix

guest_rail/model.py now writes T(s) from the GATE and VOUT node equations, with the ea's mirrors,
the C2 buffer, the follower, the divider, the droop detector and the sac's inner loop as
sub-expressions of named device parameters. Each step below was judged on the .op data and the
transistor loop of the model bench's own run folders at tt, ss_cold and ff_hot (extracted core) (a scratch script
fed them to the equations; it is not part of the project). The figure is the largest
phase-margin difference over the six loads.

| Step | Largest difference | Where |
|---|---|---|
| Node equations without the sac's inner loop | 3.99 deg | ss_cold, 200 uA |
| With the inner loop (aux into the tail, fol into the follower) | 2.30 deg | ff_hot, 200 uA |
| C_gs1 to a tail that follows VFB, and the ea's input admittance on the tap | 3.35 deg | ff_hot, 200 uA |
| VREF's 10 kOhm source picking up the tail through C_gs2 | 2.63 deg | ff_hot, 200 uA |

The first form of the inner loop left out MF2's transconductance in the path from fol to the
follower, which made the inner loop read as strong negative feedback (the zero-load margin came
out 91 against 69 deg). With it in, and with the later steps, the equations give the same DC sign
as the transistors at 14 of the 18 points; at the other four (200 uA at every corner, and 100 uA
at ss_cold) the transistors' inner loop is just above unity gain and the equations' just below it,
which moves the loop gain below 3 kHz and not at the crossing. The third step is the physically right treatment of the input device's gate
capacitance and made the agreement worse by itself; the fourth, which it needs, brought the 5 mA
points from 1.5 to 2.1 deg down to 1.1 to 1.4 deg.

The model bench run at every corner (bench model, extracted core) then gave 1.43, 1.06 and
2.63 deg. The aim of
2 deg is missed at ff_hot 200 uA, where the equations read the unity-gain frequency 11 % low and
the margin 2.63 deg high. Zeroing the capacitances of one node at a time in a scratch copy of the
former nodal network (not part of the project) showed that the phase lag above 5 MHz, which the
equations miss, comes mostly from the coupling capacitances of the ea's small nodes (d2, the
tail, VREF and d1), which the equations take to ground. Those do not move the margin by more than
about 1.5 deg at any corner, and were not carried further.
