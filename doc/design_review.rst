Guest-rail design review
========================

The plan of Guest-rail (revision 2) was reviewed before design work by readers who had no part
in it, working concrete cases by hand; a second reading of the plan and the specification added
case S1. The project added P1 and P2 while building. A review of the first landing, run on its
schematic, added L1 to L5, and the characterization of its operating limits added L6. For each case: what fails, how bad it is, what was done, and the run
that covers it, with its result.

Rows 1 to 13, S1, P1 and P2 give the figures of the whole ``signoff run
signoff/guest_rail.toml`` of the first landing, on the schematic netlists of the seven leaf cells,
unless a line says otherwise. Rows L1 to L6 give the figures of the whole run after the
feed-forward capacitor went into the divider and ea, sac and follower were drawn: those three
blocks are simulated from their extracted layouts (capacitance only), while bias, pass_array,
fb_divider and cout_bank stay schematic with estimated wire loads. Both runs cover the corners tt
(1.8 V, 27 C), ss_cold (1.6 V, -40 C) and ff_hot (1.98 V, 105 C), with the mismatch samples that
the configuration names.

Severity: blocking (the regulator does not work), serious (a limit is missed at some corner),
minor (a measurement reads wrong), risk (least margin).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - 1
     - Cc on the ea's diode node makes the inner loop through GATE, the array, VOUT and Cc
       underdamped near 13 to 18 MHz at 1 mA, while the first 0 dB crossing still reads about
       110 deg.
     - blocking
     - Plain Miller Cc (C1, about 4 pF) from GATE to VOUT; the ea has one high-impedance node,
       GATE. Phase margin is read at the worst of all unity-gain crossings up to 100 MHz, with
       the gain margin beside it (measure.loop_margins; tests/cases/several_crossings_loop.sp).
     - loop at 0, 50, 100, 200 uA, 1 mA and 5 mA, every corner, 10 mismatch samples each:
       62.0 deg worst (ff_hot, 200 uA); one crossing in every run; gain margin 6.3 dB worst
       (ff_hot, 200 uA), which L2 mends. step rings 0.39 % at most.
   * - 2
     - The GATE hold pfet of the ea was on while the regulator was enabled, so VOUT stayed at
       0 V.
     - blocking
     - EN and enb go to every block that switches; the hold pfet M12 has EN on its gate.
     - vout at every corner (met, 1.96 % worst error); off with EN low prints VIN minus GATE:
       0.004 mV or less at 105 C, every corner.
   * - 3
     - gm_p taken in weak inversion up to 1 mA: p2 / UGF of 1.3 to 1.6 at 100 to 200 uA, 35 to
       42 deg.
     - blocking
     - The sac's aux share grows gradually, reaching full near 500 uA (sac bench below); the ea
       tail follows aux.
     - loop at 100 and 200 uA, every corner: 71.2 / 62.0 deg worst (ff_hot), 82.8 / 69.2 deg
       (ss_cold), 77.2 / 66.4 deg (tt). The loads between, 130, 300 and 500 uA among them, are
       the row phase_margin_between (L3).
   * - 4
     - DIBL between the sense unit (draining into its resistor) and the array (draining into
       VOUT) makes the sense current 2.5 to 16 times too high.
     - serious
     - A cascode of 20 pfet_01v8 W=1 L=0.5 holds SENSE within 70 mV of VOUT up to 500 uA; the
       array uses L=0.18.
     - sac bench, every corner: load at half the aux swing 178.9 uA (ss_cold) to 213.4 uA
       (ff_hot), 193.9 uA at tt; aux at zero load 0.001 to 0.019 uA. loop at 0 and 50 uA,
       ss_cold: 69.6 and 87.1 deg worst.
   * - 5
     - A threshold from the bias and one small sense unit spans 70 to 141 uA over corners, and
       phase_margin ran without mismatch.
     - serious
     - VTH is a quarter of VOUT from the feedback divider; the sense unit is W=6 L=0.18;
       phase_margin runs 10 mismatch samples at every corner and load.
     - phase_margin with samples: 180 runs, 62.0 to 90.5 deg. The threshold spread under
       mismatch is not printed on its own.
   * - 6
     - Leakage allowed up to 2 uA lets the array carry its minimum at VSG = 62 mV, where the
       ea's source is out of saturation: 9 to 17 mV of error at ff_hot, zero load.
     - serious
     - L=0.18 in the array; GATE stays 130 mV or more below VIN at zero load.
     - vout at ff_hot, 1.98 V, zero load, 20 samples: VIN minus GATE 303 mV or more; off at
       105 C: 0.24 uA at ff_hot.
   * - 7
     - wake and iq started with every node at 0 V: a dead bias read as a 0.06 us wake-up and as
       6 uA of idle current.
     - serious
     - wake and iq start from a settled EN-low state with VIN present; wake and ramp load with
       1.2 kOhm; every bench from EN stops with an error unless VOUT ends within 3 % of 1.2 V.
       The fault tests/faults/bias_no_startup.patch leaves out MSTART.
     - wake (3.71 us worst, ss_cold), iq (11.63 uA at tt, window starting at 1.2055 V). With
       the fault, iq stops with "the regulator did not start", and the fault is aimed at
       supply_start (L1).
   * - 8
     - After 5 mA falls to zero, M21 takes microseconds to regain current through its gate
       filter: 28 to 35 deg each time the domain sleeps.
     - serious
     - A floor of 0.4 uA from vbn in M20 keeps M21 at 3.2 uA or more at every load.
     - step with a 20 uA probe 1 us after the falling edge: ringing 0.24 % (tt), 0.02 %
       (ss_cold), 0.39 % (ff_hot).
   * - 9
     - The full run needed 71 to 214 CPU-minutes against CI's 30-minute aim.
     - serious
     - vout is DC, seeded with .nodeset and failing when the bias current is zero; the
       divider-tap fault is to aim at vout_typical.
     - A whole signoff run without the fault took 2 min 1 s of wall time and 10 CPU-minutes on
       this 8-core machine; the CI wall time is recorded in the README.
   * - 10
     - With Cc at GATE, GATE slews from VIN on the smallest tail: about 16 us at tt before the
       array conducts.
     - serious
     - VTH from VOUT is near 0 V during wake-up, so the sac gives the ea about half its tail.
     - wake at every corner: 1.02 (ff_hot), 2.00 (tt), 3.71 us (ss_cold) at 1 mA.
   * - 11
     - A zero-load wake-up ends on the slow loop; an early iq window includes charging
       current.
     - minor
     - iq and vout wait for VOUT to settle and print VOUT at the start of their window.
     - iq at tt: VOUT 1.2055 V at the window start, drift -0.00002 mV over the window.
   * - 12
     - The beta multiplier's bulk is grounded, so I = UT ln K / R: every bias current 26 % low.
     - minor
     - R of the bias is about 100 kOhm (moderate inversion raises the voltage across it above
       UT ln 4): ``signoff sim ... bias_block --corner tt`` gave 0.988 uA in its two branches
       and a start within 0.06 us of EN.
     - iq (11.63 uA at tt) and loop ugf_hz.
   * - 13
     - With Cc at GATE, GATE follows VOUT about one to one until the sac moves: the least margin
       of the plan, on undershoot.
     - risk
     - See S1: an active droop boost in the ea.
     - step at every corner: 175.2 (tt), 160.9 (ss_cold), 182.3 mV (ff_hot), limit 250 mV.
   * - S1
     - The undershoot budget assumed e-fold current growth per 38 mV of droop up to 5 mA; with
       the array in moderate inversion GATE must move 240 mV to reach 1 mA, more than capacitive
       coupling from VOUT can give. Held in simulation: as first built (C2 coupling into the
       source of the common-gate M16) the step gave 284.1 mV at tt and 298.3 mV at ff_hot.
     - serious
     - Two larger C2 were tried and missed (257.7 and 332.1 mV at tt). The fix is a droop boost
       in the ea: C3 couples VOUT into a weak-inversion PMOS mirror biased from VIN, whose current
       grows e-fold per 35 mV of fast droop; a dead zone of 2 keeps its output MB6 off at rest.
       doc/notes/undershoot.md has each attempt.
     - step at every corner (figures in row 13); the project's rows undershoot_hot (step at
       105 C at every process corner) and undershoot_wake (a step 30 us after EN, while the
       boost's detector recovers from wake-up); vout_error and phase_margin with mismatch after
       the change; iq at tt. The step bench also ran at the five corner crossings
       (doc/crossings.md): 204.6 mV worst, at ss, 1.6 V, 105 C.
   * - P1
     - With the loop broken at VFB, VTH still follows VOUT, and the inner loop VOUT, VTH, sac,
       aux, ea tail, GATE is positive at low loads: the open loop has a right-half-plane pole,
       and its gain starts at -180 deg. A margin read from 1 Hz failed or misread.
     - minor
     - The loop sweep starts at 1 mHz; loop_margins accepts a negative DC gain only above 1 with
       its phase rising towards -90 deg, and prints dc_phase_deg. doc/notes/loop_inner_positive.md.
     - pytest: tests/cases/inner_positive_loop.sp (89.6 deg) and its swapped sign, which must
       fail. loop at every corner as in row 1.
   * - P2
     - The ea's input pair left saturation at ss_cold, 1.6 V, full tail: psrr_100k 5.8 dB and
       vout_error 3.21 % in the first whole run.
     - serious
     - lvt diode loads and mirrors W=4 L=2; 4 uA aux tail. doc/notes/ea_headroom_ss_cold.md.
     - psrr: 23.7 dB worst (ss_cold), 26.0 dB at tt; vout_error 1.96 % worst.

   * - L1
     - The start-up fault stood in signoff/pending as a 'tool:' row, while the ramp bench catches
       it by its figure: with MSTART left out, VOUT ends at 1.444 V at tt and 1.014 V at
       ss_cold (error 20.3 and 15.5 %).
     - serious
     - The [[fault]] bias_no_startup fails spec:supply_start; the 'tool:' row, the stand-in
       script and its make target are gone.
     - faults check of the whole run: passed (supply_start goes from pass to fail). Before, by
       ``signoff sim ... ramp`` on a patched copy: 20.30 % (tt), 15.48 % (ss_cold), 0.20 %
       (ff_hot).
   * - L2
     - Gain margin 6.0 dB at 300 uA (ff_hot) and 7.0 dB at 250 uA (tt), with the -180 deg
       crossing near 3 to 4 MHz; a small load step at 300 uA rang at about 3.5 MHz, and supply
       rejection fell below 0 dB near 1 mA.
     - serious
     - The cause is the pole of the divider's resistance with the capacitance on VFB near the
       unity-gain frequency. A 1 pF MIM capacitor across the divider's top unit (fb_divider C1)
       cancels it; first attempt, kept (doc/notes/gain_margin.md).
     - gain_margin (project's row, at least 10 dB, sixteen loads, every corner, 10 samples):
       13.77 dB worst (ff_hot, 500 uA); 14.90 dB at tt, 16.77 dB at ss_cold. Supply rejection
       at 1 mA (psrr deck with a 1 mA load in a scratch copy, tt and ff_hot) still dips to
       -1.3 dB at 5.6 MHz, above the loop's bandwidth; no row covers it.
   * - L3
     - The worst phase margin lay between the locked loads: 57.9 deg at 400 uA, ff_hot,
       nominal devices.
     - serious
     - Same fix as L2.
     - phase_margin_between (project's row, at least 45 deg, ten loads, every corner, 10
       samples): 67.54 deg worst (ff_hot, 250 uA); phase_margin 67.93 deg worst (ff_hot, 0 uA).
   * - L4
     - The sac's half-way load sits near 200 uA, not near the specification's 100 uA.
     - minor
     - Kept. With the sense resistor 1.4 and 2 times longer the threshold moved to 134 and
       92 uA and the least phase margin at ff_hot, nominal devices, fell to 60.3 and 49.0 deg
       (doc/notes/sac_threshold.md). The datasheet states the threshold as built.
     - sac_threshold (reported): 193.95 uA at tt, 179.0 to 213.6 uA over the corners.
   * - L5
     - Transients that no row covered: a 1 us supply step, a 10 us supply ramp with EN tied, the
       release overshoot.
     - reported
     - Benches line and ramp_fast with stretch rows, and release_overshoot on the step bench,
       each at most 120 mV (10 % of 1.2 V). Eight attempts (doc/notes/fast_transients.md): the
       droop boost reads a rising VIN as a falling VOUT; a replica detector, a rise pull-up and
       a cascoded M8 in the ea meet the first two rows on the schematic ea (109.9 and 16.2 mV)
       and wait for the ea to be redrawn. The release overshoot needs more follower current than
       the 12 uA stretch figure leaves.
     - line_transient 327.6 mV worst (ss_cold, zero load; 323.9 mV at tt); fast_ramp_overshoot
       324.8 mV at ff_hot (13.3 mV at ss_cold); release_overshoot 138.0 mV worst (ff_hot). All
       three miss their stretch limits; the extracted core raised the first two from 274.8 and
       236.6 mV on the schematic.
   * - L6
     - A full load step soon after EN undershoots more than the same step 30 us after EN, where
       the undershoot_wake row takes it: 251.5 mV at 15 us and 270.8 mV at 20 us (tt), 251.6 mV
       at 35 us (ss_cold). The droop boost's detector node has not yet returned from wake-up.
       Found while characterizing the operating limits.
     - reported
     - No fix at first; the datasheet asked for full load no earlier than 25 us after EN (tt,
       ff_hot) and 40 us (ss_cold). Mended with R1 below, whose row replaces undershoot_wake.
     - A copy of the step_wake bench with the delay as a parameter, at 10 to 45 us, 5 us apart,
       at the three corners (``signoff sim`` on a scratch configuration, extracted core; not a
       project bench). undershoot_wake at 30 us: 245.85 mV worst (ss_cold).

Review of the drawn core
------------------------

A review of the drawn core, the model and the datasheet ran sleep-to-load cases on the
extracted core and read the drawn ea. Its cases R1 to R5 and Y1 to Y4 are below, with the fix and
the covering run. The figures marked *run 3* come from the whole ``signoff run
signoff/guest_rail.toml`` with the redrawn ea, sac and follower extracted (capacitance only);
*schematic ea* marks ``signoff sim`` runs with the ea as a schematic and sac and follower
extracted (doc/notes/wake_and_slew.md). The same review's cases M1 to M4 on the model and its
tests are in the next section, and H1 (supply rejection at zero load) is stated in the datasheet
with its curve.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - R1
     - A 0 to 5 mA step soon after EN: C3 holds pg near VIN while EN is low, so wake-up lifts pg
       above VIN and the droop boost is dead for tens of microseconds (270.8 mV at 20 us, tt).
     - serious
     - A wake-up window in the ea: a ramp charged while EN is low and discharged by one bias
       unit opens for 4 to 6 us after EN. While it is open, bounded sinks drain pg and the
       replica node pv at the same current per unit, and bx and the rise path are held off.
       Three recorded attempts.
     - Own row undershoot_after_enable, step at 10, 15, 20, 30 and 45 us after EN, every
       corner, replacing undershoot_wake: 213.0 mV worst (ff_hot, 45 us; run 3). Met.
   * - R2
     - Light-load slew: about 0.2 uA of tail slews GATE at 14 to 40 mV/us at zero load. Wake-up
       at zero load 18.9 us, return after a 1 us EN-low pulse 37.9 us (ss_cold), a 5 us supply
       fall 94.0 mV (ff_hot).
     - serious
     - A slew boost: copies of the input pair's branch currents are compared, and once one
       branch carries 2.25 times the other (down) or 1.5 times (up) the excess is mirrored into
       the tail up to a few uA. It reads only VFB and VREF. Three recorded attempts; then leaks
       on za and xb and C4 back to 22 x 22 um on the drawn ea.
     - Own rows on run 3: wake_zero_load 11.67 us at ss_cold (1.33 us tt), enable_pulse_recovery
       13.51 us at ss_cold and 11.04 us at tt, supply_fall_excursion 110.2 mV at ss_cold. All
       three miss on the extracted core and are met with the schematic ea (2.13 us, 6.56 us,
       49.1 mV); they stand in signoff/pending with the cause found.
   * - R3
     - The follower's gate filter starts from 0 V at every wake-up: 0.46 mA of inrush and 14 mV
       of overshoot at zero load (tt).
     - minor
     - A clamp that joins g to gf while M21 carries far more than its idle current was tried in
       three attempts (doc/notes/follower_wake_preset.md). It cut the inrush by up to a third
       but left the overshoot, which the ea and the filter set, and with the new ea it made the
       overshoot at ss_cold 7.8 mV larger. Not taken; the follower is as drawn before.
     - wake prints inrush_ma and overshoot_mv at 1 mA and at zero load (run 3).
   * - R4
     - The droop boost reads a VIN rise as a VOUT fall (line 327.6 mV, fast ramp 324.8 mV).
     - serious
     - The replica detector, rise pull-up and cascoded M8 of doc/notes/fast_transients.md are
       drawn in the ea, with C4 at 22 x 22 um.
     - line_transient 111.3 mV worst (ss_cold, zero load) and fast_ramp_overshoot 18.5 mV worst
       (ss_cold), both within their 120 mV stretch limits (run 3).
   * - R5
     - The load-step answer is one open-loop kick: VOUT rises 50 to 71 mV above its pre-step
       level while the load is still rising.
     - risk
     - step prints kick_mv. A vbn-biased limit on MB6 was tried at three sizes; the kick fell
       only as fast as the undershoot grew (251 mV at tt with the smallest), so none was taken.
     - kick_mv in the step bench (run 3).
   * - Y1
     - Magic's sky130A tech has no plane between metal3 and metal4 for capm, so extraction adds
       about 4.5 % inside every MIM.
     - risk
     - A 'tool:' row in signoff/pending; ``make mim-drawn`` reruns the rows R1 touches with the
       ea's MIMs at their drawn values (doc/notes/layout_mim_coupling.md).
     - make mim-drawn: undershoot_after_enable 165.0 mV, undershoot 165.1 mV, undershoot_hot
       185.4 mV worst, all met, against 213.0, 213.0 and 227.6 mV extracted (run 3).
   * - Y2
     - The seam between the ea's two MIM columns cut through the droop-boost arrays.
     - risk
     - The ea is redrawn with six plates in two rows; each matched group lies wholly under one
       plate or under none, checked on the written GDS (doc/notes/layout_ea_redraw.md).
     - signoff run signoff/ea.toml: DRC clean in KLayout and Magic, LVS 73 devices and 10 ports.
   * - Y3
     - Each guard ring was tied by one contact at a corner.
     - risk
     - Every ring has contacts along all four sides under a closed metal1 frame tied to its rail
       at both ends.
     - signoff run signoff/ea.toml (DRC, LVS).
   * - Y4
     - GATE, sf, pg and VOUT each reached their MIM stacks through one via2.
     - risk
     - Every via of every plate connection is a 2 x 2 array (via1, via2 and via3).
     - signoff run signoff/ea.toml (DRC, LVS); doc/plots/layout_ea.png.

The corner crossings (ss at 105 C, ff at -40 C, ff at 1.6 V, passives against transistors) ran
once for each block bench and for step, vout, wake and loop (sixteen loads) outside CI, with the
drawn blocks extracted (``make crossings``, doc/crossings.md); every row they feed was met. The
model bench, as its equations, ran at the same five crossings afterwards: 3.84 deg of
phase-margin difference at most (ss, 105 C, RC high, 200 uA), 56.1 uVrms of output noise and a
model output error of 2.13 % at most. With the redrawn ea, the wake,
en_toggle, line_fall, step_wake and ea_block benches ran once more at the five crossings: the
locked wake_up row held (6.73 us worst), the three rows in signoff/pending missed there too, and
one new case was left unmended and listed in doc/crossings.md (at ss, -40 C, RC low, VOUT is 3.8 %
low 10 us after EN at zero load).

Review of the model and the measurement tests
---------------------------------------------

The same review found that the model could not disagree with the transistors and that the
measurement tests let a wrong worst pass. The figures marked *run* come from ``signoff sim
signoff/guest_rail.toml model`` at each corner with the extracted core; the test counts from
``make pytest``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - M1
     - The model was a nodal network of every device's BSIM4 stamp, so its 0.02 to 0.24 deg
       agreement was ngspice's AC analysis done again, and it said nothing about which term set
       the margin; its textbook terms missed the transistors by up to 13.1 deg.
     - serious
     - guest_rail/model.py is the GATE and VOUT node equations with one function a block, fed
       by gm, gds and capacitances of named devices from each block's .op. The network, its
       stamps and their tests left the product; the netlist reader stays, because the area
       estimate and the lookup of each block's devices read the leaf netlists through it. Each
       pole and zero is named and printed with its phase at the crossing
       (doc/notes/model_equations.md).
     - model_pm_agreement on the equations: 1.43, 1.06 and 2.63 deg (tt, ss_cold, ff_hot, run),
       against 5 deg; 3.84 deg at most at the five crossings (doc/crossings.md).
   * - M2
     - The worst crossing taken as the last or first, the gain margin as max() or at -190 deg,
       settling at the first entry and every post function all passed the 35 tests.
     - serious
     - Known-answer cases: a loop with its worst crossing first and one with it last, a
       third-order loop K / (1 + s / p)^3, a loop with three -180 deg crossings, a ringing step,
       white and flicker noise of known rms, and one synthetic raw file a post, in both orders
       where it picks a worst. Each listed change is a patch in tests/mutants/ that
       tests/test_mutants.py applies to a copy.
     - make pytest: 127 tests pass and 21 of 21 deliberate bugs are caught (printed).
   * - M3
     - A dropout inside the DC chain was reported as about 0 % output error, exit 0.
     - serious
     - A load the pass array cannot carry fails the run. A divider whose target lies outside the
       regulating range reports the error of the highest output it can reach.
     - tests/test_model.py (test_dropout_in_the_chain_fails, test_dropout_fails_the_run); the
       divider_tap_model fault fails model_vout_error.
   * - M4
     - The DC chain was bounded nowhere (fol 0.3 against 293.5 mV at ss_cold, 5 mA), the datasheet said
       within 0.1 mV on every net, and a deck that wrote nothing would be read from an old raw
       file.
     - minor
     - The run fails past 1 mV on VOUT and VFB or 5 mV on GATE against the whole regulator's
       operating point; fol is printed as floating once it carries no current; the datasheet
       gives the figures per net. Each model deck's raw files and log are deleted before it runs.
     - tests/test_model.py (test_chain_bound_and_floating_fol, test_stale_raw_file_is_removed);
       run: within 0.1 mV on VOUT, VFB, GATE and SENSE, 2.3 mV on aux.


Review of the transitions on the drawn ea
-----------------------------------------

A review of the sleep-to-load transitions on the drawn ea found that three rows of the project's
own met with the ea as a schematic were lost to the drawing, and two more faults that no row
saw. Its cases T1 to T5 are below. The figures marked *run 4* come from the whole ``signoff run
signoff/guest_rail.toml`` with the redrawn ea, sac and follower extracted (capacitance only);
*scratch* marks ``signoff sim`` runs with the ea as a schematic plus 25 fF on each small node
and sac and follower extracted (doc/notes/transitions_drawn.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - T1
     - End of the wake-up window at ss_cold, zero load: the lvt holds on bx and bu released about
       0.5 us before the standard-Vt inverters dropped w, while pv was 120 mV below its rest, so
       the rise path lifted GATE and VOUT dipped 50 mV (wake_zero_load 11.67 us).
     - serious
     - The holds are standard nfets on hd, a node that MH1 keeps at VIN while the window is
       open and that starts to ramp down only when wn rises, which is when w falls. The holds
       release about 2 us after the drains stop, whatever the devices' thresholds.
     - Own row wake_zero_load, every corner: 1.43, 3.14 and 0.64 us (tt, ss_cold, ff_hot;
       run 4), against 11.67 us at ss_cold before; scratch trace at ss_cold: hd crosses 0.5 V
       1.9 us after w falls, pv 14 mV below its rest. Five crossings (``make crossings``): 0.83 to
       2.04 us at zero load and 1 mA. Met.
   * - T2
     - The drawn ea ran every net to spines at its left edge: 2.24 pF of wiring, 52 to 119 fF on
       nodes that carry nanoamperes.
     - serious
     - layout/ea.tcl redrawn by signal flow with local spines for the small nodes; the schematic
       was tuned with 25 fF on each of them. ``make layout`` prints the wiring per node
       (scripts/wiring.py).
     - ``make layout``: 1104 fF of wiring in the ea (1.0 pF budget, 2244 fF before); tw, wn, bu,
       pu, ya and pv within 25 fF, w 36.6, bx 58.0, na 31.7, za 39.3, xb 34.9, pg 46.6, hd
       32.2 and hb 35.2 fF over it (doc/datasheet.md, Layout). ``signoff run
       signoff/ea.toml``: SIGNOFF PASS. Budget missed on the total and on eight nodes.
   * - T3
     - After a 0.2 us EN-low pulse at zero load GATE sat at VIN with no input error and came back
       on the zero-load tail: VOUT sagged 104 mV (tt) and 124 mV (ss_cold).
     - serious
     - M12 is W=0.42 L=8, so a short EN-low pulse leaves GATE near its level. Each return of EN
       boosts the tail by about 1 uA, whatever the input error, until hb has ramped down about
       11 us after the window (tt).
     - Own rows enable_pulse_recovery and enable_pulse_excursion at 0.2, 1, 5 and 20 us, every
       corner: enable_pulse_excursion 50.0 mV worst (ff_hot, 20 us; run 4), met at
       every corner and crossing; enable_pulse_recovery met at every corner and pulse but one,
       13.99 us after a 20 us pulse at ss_cold (run 4), and at the crossings 10.38 us (ss, 105 C)
       and 16.83 us (ss, -40 C, RC low) after 20 us. On signoff/pending after twenty recorded
       attempts.
   * - T4
     - The up side of the slew boost never opened at zero load: the fixed leak MSB5 (11 to 25
       nA) exceeded the copy of M1's current (3 to 15 nA). VOUT overshot 85 mV after a 20 us
       pulse and returned after 17 to 27 us.
     - serious
     - MSB5 is removed: MSB2's excess over MSB1 pulls xb down in proportion to the tail. The
       za leak MSA7 moved from vbn to n3, so the down boost opens near a ratio of 2.4 at every
       corner.
     - As T3; scratch before and after at 20 us: 86.7 to 37.8 mV (tt), 77.0 to 47.4 mV (ff_hot).
   * - T5
     - The transition circuitry took margin from the specification's rows: undershoot 197.4 to
       213.0 mV, gain margin 13.77 to 11.57 dB, phase margin 67.5 to 59.9 deg (58.1 between),
       iq 11.64 to 11.98 uA.
     - risk
     - The repair adds no current at rest: every new path is switched by the window or its two
       timers. The two leaks that set dead zones now scale with the tail. The transition benches
       run with mismatch by a make target.
     - Run 4, all at ff_hot with mismatch: undershoot 190.2 mV, gain margin 12.45 dB, phase
       margin 67.6 deg at the locked loads and 67.7 deg between them; iq 11.9845 uA at tt
       (11.984 uA printed by the former run). ``make mismatch`` (five samples, ss_cold and
       ff_hot, once): undershoot_after_enable 193.3 mV and enable_pulse_excursion 49.6 mV met;
       enable_pulse_recovery 14.56 us (ss_cold, 20 us, and 12.66 us after 5 us in one sample)
       and supply_fall_excursion 90.6 mV missed, as without mismatch.

Review of the on-chip reference (plan revision 4)
-------------------------------------------------

The plan's fourth revision added a trimmed on-chip reference and a brown-out flag, and its review
worked five cases by hand, F1 to F5. The reference covers F1, F2, F4 and F5; F3 belongs to the
brown-out flag, which is not built yet. Case F6 came later, from the sleep-to-load sequence run in
internal mode. The figures marked *sim* come from ``signoff sim
signoff/guest_rail.toml BENCH`` at tt, ss_cold and ff_hot on the schematic reference with ea, sac
and follower extracted (doc/notes/reference_design.md); *run* marks the whole ``signoff run
signoff/guest_rail.toml`` of the CI run at 65fad01.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - F1
     - The filter charges through its 6 MOhm resistor alone: VREF would take hundreds of
       microseconds after EN, REFSEL rising at 5 mA would share the empty filter with the pin,
       and an EN-low pulse would discharge it.
     - blocking
     - A unity-gain buffer precharges the filter in a window that opens once the core has left
       its start-up preset (a timer after the release) and ends on a long timer that outlasts a
       50 us supply ramp. The mode switch closes only after the precharge has started when
       REFSEL rises, and an EN-low pulse leaves it closed. The buffer's loads are L=8, so the
       window ends with VREF 0.6, -2.5 and 2.8 mV from vs (tt, ss_cold, ff_hot; scratch traces
       of the wake bench at 1 mA), within the plan's 0.5 %; with L=2 it was 6.7 mV (0.74 %) at
       ff_hot.
     - Own rows, run: wake_internal 5.76, 8.93, 4.31 us (tt, ss_cold, ff_hot; 10 us);
       mode_change 2.6, 1.2, 3.4 mV (60 mV); enable_pulse_internal 4.87, 7.13 us, and at
       ff_hot VOUT stays within 2 % (10 us). Met.
   * - F2
     - Below about half its current the core's PNPs do not conduct, and a start-up that
       releases on the core current leaves samples hung.
     - blocking
     - The start-up presets the mirror gates from replica diodes fed by a six-unit injector and
       releases only once Q1's emitter rises above a replica PNP at 20 nA. Four units left a
       mismatch sample at ss, -40 C and 1.6 V held by the preset with qa 0.66 V (trim bench,
       doc/notes/reference_design.md).
     - Own rows, run: supply_start_internal 0.10, 0.97, 0.56 % (5 %); reference_start with the
       opamp offset forced to -3 and +3 sigma (2.80 mV) 2.97 % worst (5 %). The fault
       ref_no_startup takes supply_start_internal to 68.6 to 88.4 % (sim) and is caught in the
       run. Met and caught.
   * - F4
     - Flicker noise of the reference's opamp at the ea's input size would give about
       200 uVrms at VOUT through a 1 kHz filter.
     - serious
     - Opamp pair W=12 L=12 (144 um2 a side), lvt loads W=2 L=20, mirror W=5 L=20, and a filter
       of 6 MOhm and 10.3 pF (about 2 kHz with the string).
     - Own stretch row output_noise_internal, run: 113.0, 106.5, 127.5 uVrms against 100 uVrms
       (50.8 to 51.4 uVrms in external mode). Missed, on signoff/pending as a stretch miss.
   * - F5
     - External mode with the brown-out flag: 0.3 uA of bod on top of 11.95 uA passes the 12 uA
       stretch figure.
     - minor
     - With REFSEL low the reference draws no current. The brown-out flag is not built yet, so
       its share is still to be found.
     - iq at tt, run: 11.984 uA in external mode (12 uA stretch) and 14.39 uA in internal mode
       (16 uA, own row iq_internal). Met without bod.
   * - F6
     - Internal mode, full-load step 30 us after EN, ss_cold: VOUT rises after the wake-up
       window and the droop detector recovers late, undershoot over 250 mV.
     - serious
     - None. The datasheet gives no internal-mode delay.
     - None (step_wake runs external mode).
