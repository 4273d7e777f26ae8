# ea: input pair out of saturation at ss_cold, 1.6 V, 5 mA

**Seen.** First whole `signoff run signoff/guest_rail.toml` (schematic): psrr_100k 5.8 dB at
ss_cold (1 kHz: 6.8 dB, so the loop had no gain), and vout_error 3.21 % at ss_cold, 1.6 V,
mismatch sample 8. An operating point of the ss_cold psrr run showed the diode node d1 at
0.36 V and the tail at 0.33 V: the pfet_01v8 diode loads (W=1 L=2) needed VSG = 1.24 V for their
1.05 uA at -40 C, which left the input pair 30 mV of drain-source voltage.

**Cause.** The loads were sized for the 0.05 uA of zero load, not for the full aux tail at the
slow, cold corner with VIN at 1.6 V.

**Fix.** M3, M4 and the mirror units M5A/B and M6A/B are pfet_01v8_lvt W=4 L=2. W=4 alone with
the standard pfet gave 15.7 dB (d1 at 0.40 V); with lvt the ss_cold psrr run gave 17.8 dB and
41 dB at 1 kHz. The aux mirror M11A/B went from W=2 to W=4 each (4 uA of tail at full aux, for
more gain-bandwidth at 5 mA): ss_cold psrr 23.7 dB, tt 26.0 dB. The next whole run met
psrr_100k, vout_error (2.0 % worst) and phase_margin (62.3 deg worst) at all three corners.
