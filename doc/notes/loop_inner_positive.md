# Loop bench: negative loop gain at DC at low loads

**Seen.** `signoff sim signoff/guest_rail.toml loop --corner tt`, schematic: at 50 uA every
mismatch sample, and at 0, 100 and 200 uA about half of them, failed the post with "loop gain
starts at -93 ... -177 deg". With the sweep taken down to 1 mHz the voltage-injection ratio is
-1790 (65 dB at -180 deg) at DC, and its phase rises to -90 deg by 1 kHz.

**Cause.** With the loop broken at VFB, VOUT has a gain of about gm_p / g_out from GATE, and
VTH (a quarter of VOUT) moves with it. VTH sets the sac's aux share, aux sets the ea tail, and
the tail moves GATE through the OTA's systematic offset. This inner loop is positive feedback at
low loads: an open-loop pole in the right half plane. Holding aux at its operating current in a
scratch copy of the bench (not a project file) gave +71 dB at 0 deg at DC, the usual shape. The
closed loop is stable: the Nyquist curve circles -1 once counter-clockwise, and step, iq and wake
settle at tt.

**Fix.** The loop sweep starts at 1 mHz, below every low-frequency pole. `loop_margins` accepts a
negative DC loop gain only when it is above 1 and its phase rises from -180 deg towards -90 deg,
counts the phase from -180 deg, and prints `dc_phase_deg`. A negative gain whose phase falls, or a
crossing where the loop leads, still fails. tests/cases/inner_positive_loop.sp is a case with a
known margin of this kind (89.6 deg); its swapped sign must fail. After the fix, loop at tt gave
68.4 deg worst over 60 runs (schematic).
