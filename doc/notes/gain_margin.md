# Loop: 6 dB of gain margin between the locked loads

**Seen.** `signoff sim signoff/guest_rail.toml loop --corner ff_hot --samples 0` (schematic) at
sixteen loads from 0 to 5 mA: gain margin 6.0 dB at 300 uA and 7.8 dB at 200 uA, phase margin
57.9 deg at 400 uA. The loop phase fell from -130 deg at 2 MHz to -236 deg at 5 MHz, so the
-180 deg crossing sat at about 3.2 MHz, only twice the unity-gain frequency (1.6 MHz).

**Cause.** The divider's Thevenin resistance at VFB (R1 against R2 to R4, about 110 kOhm) and the
capacitance on VFB (the gate of the W=20 L=5 input device M1 and the body of the resistors) make
a pole near the unity-gain frequency of the heavier loads. With the pass-array pole p2 close by,
the two give a sharp phase drop. Scratch runs on a copy of the netlists at ff_hot, 300 uA, located
it: removing C2 lowered the phase margin to 30.9 deg, halving C1 made the loop unstable, and an
ideal 1.5 pF across R1 lifted the gain margin from 6.0 to 15.3 dB.

**Attempt 1 (kept).** A feed-forward capacitor across the top divider unit (fb_divider C1,
cap_mim_m3_1 W=L=22, about 1 pF, top plate on VFB). R1 times C1 is close to the time constant
of the lower three units with the VFB capacitance, so the divider ratio stays near 3/4 up to
tens of MHz. An ideal capacitor of 0.7, 1.5 and 3 pF gave 14.6, 13.4 and 12.6 dB of worst gain
margin at ff_hot, so 1 pF sits where gain margin and phase margin are both high. With the MIM
capacitor, nominal devices, sixteen loads (`signoff sim ... loop --samples 0`, schematic), the least
phase margin was 70.1 deg at tt, 71.2 deg at ss_cold and 69.7 deg at ff_hot, each at zero load.
The gain margin of these runs was not collected; the ideal 1 pF in the scratch copy gave 14.0 dB
least at ff_hot (500 uA).

step, psrr, iq and wake at the three corners (schematic) moved by less than 1 % (undershoot 175.3 mV at tt,
psrr 23.75 dB at ss_cold, iq 11.63 uA at tt). The whole-run figures with mismatch are in the
design review (L2, L3). No further attempt was needed.
