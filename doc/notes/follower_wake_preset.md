# Follower at wake-up: a gate clamp that was not taken

While EN is low, MFE ties M21's gate filter node gf to VOUT, which is 0 V. After EN rises, g
follows VOUT within a microsecond but gf follows through RF1 to RF8 and CF, about 6 us. With
the ea as drawn before, M21 had 1.00 V of VSG 2.5 us after EN (tt, zero load), the follower sank
up to 300 uA, the supply peaked at 0.46 mA and VOUT rose 14 mV above its final value.

## Clamp tried

One of the eight M21 units was split off as M22, with its drain on a node trip that MF4 sinks to
VSS. While M22 carries more than MF4 sinks, trip rises and MFP joins g to gf around the filter
resistor. At rest MF4 is in triode and the clamp draws no current.

| Device | Kit device | Size | Nets (D G S B) |
|---|---|---|---|
| M21 | pfet_01v8_lvt | W=4 L=1, mult=7 | VSS gf VOUT VOUT |
| M22 | pfet_01v8_lvt | W=4 L=1 | trip gf VOUT VOUT |
| MF4 | nfet_01v8 | W=6.4 L=2 (attempt 1) or L=1 (2, 3), mult=4 | trip vbn VSS VSS |
| MFP | nfet_01v8_lvt | W=2 L=0.5 (1, 2) or W=1 L=1 (3) | g trip gf VSS |

Every figure below comes from `signoff sim` on a scratch copy of the configuration with the
follower as a schematic and sac extracted as drawn before. The first table used the ea with the
supply-step repair only (as a schematic), the second the ea of xschem/ea.sch (as a schematic).

| Bench, zero load | Corner | As drawn | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| wake inrush_ma | tt | 0.456 | 0.269 | 0.276 | 0.301 |
| wake overshoot_mv | tt | 14.04 | 15.68 | 13.02 | 13.77 |
| wake inrush_ma | ff_hot | 0.632 | 0.477 | 0.471 | 0.496 |
| wake overshoot_mv | ff_hot | 7.58 | 13.01 | 11.65 | 7.71 |

A sweep of MF4 and MFP between the attempts (netlist copies, a probe deck) kept the overshoot at
tt between 13.0 and 22.6 mV. iq, step, off and the loop at 0, 50 uA, 250 uA and 1 mA moved by
at most 0.002 uA, 1.6 mV, 0.001 uA, 0.2 deg and 0.03 dB.

With the ea of xschem/ea.sch, attempt 3 gave:

| Bench, zero load | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake inrush_ma, without / with the clamp | 0.587 / 0.506 | 0.386 / 0.349 | 0.882 / 1.010 |
| wake overshoot_mv, without / with the clamp | 14.17 / 13.04 | 15.09 / 22.91 | 7.42 / 7.61 |

## Why it was not taken

The overshoot is not set by where gf starts. At the end of the ramp the follower's large current
takes the pass array's surplus while the ea slowly raises GATE, and then it decays with the
filter's 6 us time constant faster than the zero-load loop follows. A clamp that removes the
large current also removes that landing current, so the 200 pF takes the surplus. With the new
ea the clamp made the overshoot at ss_cold 7.8 mV larger and the inrush at ff_hot larger, for a
gain of 0.08 mA at tt. The follower stays as drawn. A longer filter or a faster zero-load loop
would be needed, and neither was tried. The wake bench prints inrush_ma and overshoot_mv at both
loads, so the behaviour stays visible.

Not run with the clamp: the model bench, step_wake, en_toggle and line_fall.
