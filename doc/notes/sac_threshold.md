# Sensing-and-control threshold held near 200 uA

**Seen.** The sac bench puts the load at which the pair has moved half its tail into aux at
193.9 uA at tt and 179 to 242 uA over the corners and crossings, while the specification places
the threshold near 100 uA.

**Runs.** The threshold scales with the sense resistor (R1 to R7 of the sac), so a copy of the
netlists with longer units moved it. Each line is `signoff sim` on the schematic, nominal devices,
with the feed-forward capacitor of the divider in place, loop at sixteen loads from 0 to 5 mA:

| Sense units | Threshold at tt | Least phase margin, tt | Least phase margin, ff_hot |
|---|---|---|---|
| 7 x L=24 (as built) | 193.9 uA | 70.1 deg at 0 uA | 69.7 deg at 0 uA |
| 7 x L=34 | 134.2 uA | 68.9 deg at 200 uA | 60.3 deg at 200 uA |
| 7 x L=48 | 92.3 uA | 56.9 deg at 130 uA | 49.0 deg at 130 uA |

**Cause.** Once the sac has moved, the ea runs on its full 4 uA tail and its unity-gain frequency
rises to about 1.5 MHz. The output pole grows with the array's transconductance, which at
100 to 130 uA is still too small to sit well above that frequency, so the margin falls as the
threshold moves down. Mismatch costs a further 3 to 5 deg at these loads, which would leave the
92 uA threshold under 45 deg at ff_hot.

**Decision.** The threshold stays near 200 uA. The zero-load current and the loop at light
load, which the threshold exists for, are unchanged by the choice, and the margin rows keep
20 deg or more in hand. The datasheet states the threshold as built.
