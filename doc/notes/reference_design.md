# Reference: design failures, causes and fixes

The on-chip reference is three schematic leaves (ref_opamp, ref_core, ref_string) joined in
spice/guest_rail.spice. Every figure below comes from ngspice on the schematic of the reference,
run through `signoff sim signoff/guest_rail.toml BENCH`; where the regulator takes part, ea, sac and
follower are extracted (capacitance only) and bias, pass_array, fb_divider and cout_bank are
schematic. A *scratch* figure comes from a copy of a run folder's deck with one change, named in
the text. The findings of the reference's own benches are in doc/notes/reference_benches.md.

## Attempts on the rows that missed

| Row | Attempt | Change | Figure | Run |
|---|---|---|---|---|
| reference_start (5 %) | 1 | first cut: pair W=6 L=6, loads W=4 L=8 standard Vt, 3 sigma = 5.19 mV | 6.33 % (ff_hot, +3 sigma) | ref_start, 3 corners |
| | 2 | lvt loads, long window timer, string base for 0.9 V at the middle code | 5.07 % (ff_hot, +3 sigma) | ref_start, 3 corners |
| | 3 | pair W=12 L=12, loads W=2 L=20 at the mirror's current density: sigma 0.934 mV (30 samples, tt), so 3 sigma = 2.80 mV | 2.99 % (tt, -3 sigma): met | ref_start, 3 corners |
| trimmed_reference (1 %) | 1 | first cut, trim aimed at 0.900 V | 1.14 % (tt, 8 of 10 samples; two stopped on the bench's own VOUT check, since mended) | trim, tt, 10 samples |
| | 2 | opamp pair W=12 L=12, loads W=8 L=16 | 1.60 % (tt, 10 samples) | trim, tt, 10 samples |
| | 3 | mirror W=5 L=20, buffer header, standard-Vt preset gate, loads W=2 L=20, R1 220 kOhm, trim aimed 0.25 % above 0.9 V | 0.99 % (tt sample 9); a sample at ss_cold read 45.7 % from a start-up held by its preset | trim, 3 corners, 10 samples |
| | 4 | six-unit injector and the precharge delay timer (the last design) | 1.04 % (ss_cold sample 10); 29 of 30 samples met, 0.38 to 0.88 %: missed, on signoff/pending | trim, 3 corners, 10 samples |
| trimmed_output (2 %) | 1 to 4 | as trimmed_reference | 2.16 %, 2.19 %, 2.05 % (tt), then 1.86 % (ss_cold sample 10): met | as above |
| enable_pulse_internal (10 us) | 1 | mode switch reset with EN | 10.24 us (ss_cold) | en_toggle at refsel=1, tlow=1 us |
| | 2 | short timer and mode switch reset on inverted REFSEL only | 7.11 us (ss_cold): met | same |

## The precharge window ended during the supply ramp

**Seen.** On the 50 us ramp with EN and REFSEL tied to VIN, the first window closed at about
35 us (VIN 1.26 V) with the filter at 0.5 V, and VREF then charged through 6 MOhm (0.879 V at
600 us; doc/notes/reference_benches.md).

**Cause.** The window timer charged from a copy of the core current, which runs at full value
long before VIN has reached its range.

**Fix.** A long window timer (MT4, CT2) that outlasts the 50 us ramp. supply_start_internal:
0.10 %, 0.97 % and 0.56 % (tt, ss_cold, ff_hot) on the last design, in the whole run at
65fad01.

## Opamp headroom on the ramp at -40 C

**Seen.** With standard-Vt loads the opamp's d1 fell below the pair's sources on a supply ramp at
-40 C. The figures of that run were not kept; the schematic comment of M3 records the reason for
lvt.

**Fix.** lvt loads (ref_opamp M3, M4).

## Charge sharing when REFSEL rises

**Seen.** With the filter capacitor wired right, REFSEL rising at 5 mA joined the empty filter
to VREF, which the outside 10 kOhm could not hold: VREF fell to 0.31 V and VOUT to 1.060 V
(scratch, tt; doc/notes/reference_benches.md).

**Fix.** The mode switch closes only once the short timer has run (conn), after the precharge.
mode_change read 13.1, 32.6 and 3.2 mV (tt, ss_cold, ff_hot) with a 16 x 16 um short
timer, and 2.6, 1.2 and 3.5 mV with the precharge delay timer of the last section.

## An EN-low pulse opened the mode switch

**Seen.** enable_pulse_internal read 10.24 us at ss_cold: the mode switch opened with EN, and on
EN's return VREF waited for the short timer.

**Cause.** The short timer was cleared by EN low as well as REFSEL low.

**Fix.** The short timer and the conn gate are cleared by inverted REFSEL (rsn) alone, so an
EN-low pulse leaves the switch closed and the filter on VREF. 7.11 us at ss_cold (en_toggle,
refsel=1, 1 us pulse).

## The trim bench took a high end code for a dead regulator

**Seen.** Two of ten samples at tt stopped: at code 31 (or 0) VOUT was 1.321 V (1.058 V), more
than 10 % from 1.2 V.

**Cause.** The bench judged VOUT against 1.2 V, but at the end codes VREF itself is up to about
10 % away from 0.9 V.

**Fix.** VOUT is judged against VREF times 12/9 (guest_rail/trim.py, with a test).

## Mismatch of the core mirror set the spread and the temperature tilt

**Seen.** After the trim, samples still lay up to 1.60 % from 0.9 V at 105 C, with the spread
mostly a tilt over temperature that changed from sample to sample.

**Cause.** A scratch knock-out took each group's mismatch out by setting mult to 1e12 on its
instances (the kit's mismatch terms divide by the square root of mult, and mult does nothing
else) in nine samples at tt, code 16, 1.8 V. The rms share of each group:

| Group | VREF at 27 C, before | tilt -40 to 105 C, before | VREF at 27 C, after | tilt, after |
|---|---|---|---|---|
| core mirror MP1 to MP3 | 1.80 % | 0.57 % | 0.77 % | 0.23 % |
| opamp pair and loads | 0.57 % | 0.07 % | 0.63 % | 0.04 % |
| PNPs | 0.21 % | 0.27 % | 0.21 % | 0.27 % |
| R1, R2 | 0.13 % | 0.05 % | 0.13 % | 0.05 % |
| string | 0.07 % | 0.00 % | 0.08 % | 0.00 % |
| all | 2.03 % | 0.57 % | 1.16 % | 0.32 % |

"Before" is the mirror at W=8 L=8 (with the W=12 L=12 pair already in); "after" is W=5 L=20.
The mirror mismatch changes the ratio of the two core branches, which adds to VT ln 8 a term
that is proportional to temperature, so it tilts VREF as well as moving it.

**Fix.** Mirror, replicas W=5 L=20 (W/L of 1/4, strong inversion, half the gm/I, 100 um2). The
lvt models end at L=20 um: L=32 made ngspice stop with "incomplete or empty netlist". The timer
copies MT1 and MT4 follow at W=1.25 L=20 and W=0.42 L=20, with CT2 30 x 30 um for the longer
W/L of MT4. What is left of the tilt is mostly the PNPs (one W0p68L0p68 unit for Q1).

## Leakage at 105 C on the ff corner

**Seen.** Without mismatch, VREF at ff_hot rose 0.47 % from 27 to 105 C where tt fell 0.48 %.

**Cause.** Two leaks, found with the opamp replaced by an ideal one in a scratch deck (the tilt at
ff then matched tt only after both were gone):

- The precharge buffer's lvt load B4, off but with its gate at its own diode, passed 11.3 nA at
  105 C, and 10.8 nA of it flowed through the keeper K1 into vs, 1.7 % of the 0.62 uA string
  current.
- The preset gate MS4 (lvt, L=0.15) and MS5 leaked from pr into pg. The opamp's output sank it,
  so M2 carried 0.2849 uA against M1's 0.2821 uA, an offset of about 0.5 mV.

**Fix.** A standard-Vt header BH (W=4 L=0.5) in series with the buffer's loads, open while the
buffer is off; MS4 and MS5 standard Vt at L=0.5.

## Unequal drain voltages in the opamp pair

**Seen.** VREF at code 16 read 0.8929 V with the opamp against 0.9028 V with an ideal opamp
(scratch, tt), a systematic offset of about 1.3 mV.

**Cause.** The opamp's diode load sat at the VSG of a W=8 L=16 device at 0.21 uA, while PG sits
at the VSG of a core mirror unit at 0.6 uA in strong inversion.

**Fix.** Loads W=2 L=20, at about the mirror's current density: 0.9013 V against 0.9028 V.

## The bow of VREF over temperature

**Seen.** Without mismatch VREF bows with its top near 27 C: 0.49 % and 0.54 % below its 27 C
value at -40 and 105 C (tt) after R1 was set to 220 kOhm (trim bench, samples 0), against
0.37 % and 0.68 % with 223 kOhm once the leaks were gone (scratch, tt).

**Fix.** R1 220 kOhm for an even bow, and the trim aims at 0.9022 V at 27 C (0.25 % above 0.9 V),
the middle of the bow, so that the trimmed curve spans about +0.25 to -0.25 % around 0.9 V.

## A start-up held by its own preset

**Seen.** One sample at ss_cold (seed 7) read VREF 0.488 V and VOUT 0.640 V at -40 C, 1.6 V and
5 mA in the trim bench: qa 0.661 V below qr 0.773 V, st high and pg joined to pr.

**Cause.** The preset gives each core branch a quarter of the injector current. With four vbn
units that was below VBE / R2 (0.39 uA at -40 C) in that sample, so R2 took all of it, the PNP
did not conduct and the detector never released. A DC run with st forced high in the same
sample confirmed it: qa 0.661 V with four units, 0.808 V with six (qr 0.773 V).

**Fix.** Six vbn units in the injector (MS3 W=24 L=2).

## The precharge copied the preset

**Seen.** With the six-unit injector, wake in internal mode overshot 197 mV at ff_hot (1 mA)
and 203 mV at zero load. A scratch trace showed vs at 1.365 V 1 us after EN, the buffer copying
it into the filter and VREF at 1.18 V when the mode switch was already closed.

**Cause.** The precharge started when st fell, while the core still ran the preset's current
(1.5 times its own at ff_hot, 1.98 V); the opamp then took about 2 us to pull PG back.

**Fix.** A third timer (MT7 to MT9, CT3 20 x 20 um) starts with st and opens the precharge when
it has run; it is cleared by EN or REFSEL low. The short timer grew to 24 x 24 um so that the
mode switch closes after the precharge has started when REFSEL rises. Wake in internal mode: 5.74,
8.89 and 4.30 us with 3.1, 22.2 and 3.0 mV of overshoot (tt, ss_cold, ff_hot, 1 mA; signoff sim
wake at refsel=1 before the buffer's loads went to L=8, and 5.76, 8.93 and 4.31 us in the whole
run at 65fad01).

## Output noise in internal mode

The stretch row output_noise_internal (100 uVrms) read 99.8, 97.8 and 105.4 uVrms once the filter
capacitor was wired right (scratch, doc/notes/reference_benches.md) and 112.97, 106.47 and
127.72 uVrms on the last design (tt, ss_cold, ff_hot). The per-device contributions of the last
design were not run. It stays on signoff/pending as a stretch miss.

On the last design the noise bench stopped at ss_cold: Newton, gmin and source stepping failed and
ngspice's default pseudo-transient left the filter at 0.54 V. The bench now runs its operating
point with a 1 ms pseudo-transient, as the trim bench does.

## The precharge buffer's offset at the end of the window

**Seen.** At ff_hot the window ended with VREF 6.69 mV (0.74 %) above vs, against the 0.5 % the
plan asks; 3.02 mV at tt and -1.48 mV at ss_cold (scratch traces of the wake bench at 1 mA with
VREF and vs saved, the design with the precharge delay timer).

**Cause.** The buffer is a five-transistor follower whose output load B4 sits at VIN - 0.9 V while
its diode B3 sits at its own VSG, up to 0.5 V less at 1.98 V, and at L=2 the difference in drain
voltage shows as offset.

**Fix.** B3 and B4 at L=8: 0.61, -2.47 and 2.75 mV (tt, ss_cold, ff_hot) in the same traces.
