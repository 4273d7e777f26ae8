# Undershoot: capacitive coupling alone cannot move GATE far enough

**Seen.** `signoff sim signoff/guest_rail.toml step` (schematic), 0 to 5 mA in 1 us from a settled
zero load. As first built, the ea had one fast path: C2 (31 x 31 um, about 1.9 pF) couples a VOUT
fall into the source of the common-gate M16, which pulls GATE down. Undershoot was 284.1 mV at tt,
298.3 mV at ff_hot and 254.2 mV at ss_cold, against 250 mV. At tt the minimum came 0.19 us after
the step began, with only about 0.9 mA of load: 200 pF alone falls 125 mV in the first 0.1 us of a
5 mA/us ramp, so the pass array must follow within about 0.15 us.

**Cause.** Both fast paths were charge-limited. Cc (C1) and C2 move GATE by at most
C / (C + C_G) of the VOUT fall, and the array needs GATE to move 240 mV or more to reach 1 mA,
more than VOUT itself may fall. M16's current leaves through C2, so it delivers no more than
C2 times the droop. The sac raises the ea tail only after the load passes about 200 uA.

**Attempts**, each by `signoff sim ... step` at the corners named:

1. C2 three times larger (MF=3, about 5.8 pF): 257.7 mV at tt, overshoot 134 mV, ringing 1.18 %.
   Still missed.
2. C2 six times larger (MF=6, about 11.5 pF): 332.1 mV at tt, ringing 7.1 %, and VOUT before the
   step 1.1768 V: the larger C2 adds to Cc in the loop and the sf node had not settled from
   wake-up. Worse; C2 went back to MF=1.
3. An active droop boost in the ea (MB1 to MB7, C3). C3 (about 3.9 pF) couples VOUT into the
   gate pg of a PMOS mirror MB2/MB3 biased in weak inversion from VIN, so MB3's current grows
   e-fold for every 35 mV of fast droop and is not limited by the charge on C3. MB4 sinks 1.5
   times MB3's idle current, a dead zone that keeps the mirror MB5/MB6 off at rest, so the loop,
   the offset and the zero-load current barely change. MB6 pulls GATE down.
   - First cut with lvt L=0.5 devices: 203 mV at tt, but at ff_hot MB3 carried 3.3 times MB2's
     current at equal VSG (DIBL), the dead zone closed and VOUT sat at 1.274 V. L=2 fixed it
     (1.16 times).
   - With L=2 and 0.1 uA in the detector diode, ss_cold gave 254 mV: wake-up lifts VOUT by 1.2 V
     and pushes pg above VIN through C3, and at -40 C the diode's 0.055 uA had not drained it
     55 us later (pg 1.74 V at VIN = 1.6 V). A mirror of aux did not help, because aux stays low
     while VOUT charges at zero load. Doubling the diode current (MB1, two units of M9) drains pg
     in about 40 us at ss_cold.
   - The standard pfet_01v8 was tried for the detector: W=1 L=1 needs VSG = 0.77 V for 0.1 uA at
     ff_hot, so pg sat near VOUT and the boost never acted. The lvt device stays.
   - MB2/MB3 W=4 (deeper weak inversion), MB3 five units (0.5 uA idle), MB4 0.75 uA, MB6 eight
     units: 169.3 mV at tt, 227.9 mV at ss_cold, 157.0 mV at ff_hot, iq 11.48 uA at tt (10.73 uA
     before). With MB3 at 1 uA idle: 163 / 222 / 150 mV but iq 12.05 uA, over the stretch figure.
   - The whole `signoff run` then failed at ff_hot with mismatch: vout_error 64.7 % (samples 12
     and 17 at 1.98 V) and a loop that leads at 50 uA (sample 4). A dead zone of 1.5 times was
     smaller than the mismatch of the small MB1 and MB4 units plus MB3's DIBL, so MB6 sank a few
     uA at rest, far more than the ea's 0.2 uA of output current.
   - Dead zone of 2 (MB4 1 uA) with MB1 and MB4 at W/L = 0.4 and four times M9's area, and MB5/MB6
     at W=1 L=0.5 so that bx rises within tens of ns (MB6 16 units). A dead zone of 3 gave
     211 / 189 / 222 mV (tt / ss_cold / ff_hot). With 2: **175.2 mV at tt, 160.9 mV at ss_cold,
     182.3 mV at ff_hot** in the next whole `signoff run` (schematic), iq 11.63 uA at tt, vout_error
     1.96 % worst and phase_margin 62.0 deg worst with mismatch.

**Fix.** Attempt 3, as above. It is a large-signal path only: MB6 is off at rest under mismatch
at every corner the whole run covers, and the loop margins barely moved (62.3 to 62.0 deg worst).
