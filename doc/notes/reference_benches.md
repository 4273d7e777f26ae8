# Reference benches: findings in internal mode

The on-chip reference is checked by three benches of its own and by two regulator benches that
run it in internal mode. Each bench seeds the bias block and the reference core with .nodeset
and fails when the core (qa below 0.4 V) or VOUT (outside 3 % of 1.2 V) shows the dead state.

| Bench | Circuit | Figures | Row |
|---|---|---|---|
| ref_offset | ref_opamp in unity gain, INP at 0.7 V, bias block | offset_mv | none |
| ref_start | ref_split and bias block on a 50 us ramp, offset source between QB and QB_OPAMP | vref_v, error_pct, refgood_v | reference_start |
| ref_loop | ref_split and bias block, probe between PG and PG_OPAMP | pm_deg, gm_db, ugf_hz | reference_loop |
| mode | guest_rail at 5 mA, REFSEL up at 60 us and down at 120 us, outside 0.9 V on VREF through 10 kOhm | rise_mv, fall_mv, excursion_mv | mode_change |
| noise | guest_rail at 5 mA, .noise from 100 Hz to 100 kHz in internal mode, then in external mode | noise_uvrms, external_uvrms | output_noise_internal |

## Results

Every figure in this note comes from the schematic. The first table is the last design
(doc/notes/reference_design.md) in the whole `signoff run signoff/guest_rail.toml` of the CI run at
65fad01, at every corner and with the samples and offsets of each row.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| reference_start, error_pct at -3 / +3 sigma (2.80 mV) | at most 5 % | 2.93 / 2.19 | 2.12 / 2.97 | 2.42 / 2.67 |
| reference_loop, least pm_deg of 10 samples | at least 45 deg | 61.6 | 58.1 | 64.7 |
| mode_change, excursion_mv | at most 60 mV | 2.6 | 1.2 | 3.4 |
| output_noise_internal, noise_uvrms (stretch) | at most 100 uVrms | 113.0 | 106.5 | 127.5 |

In `signoff sim` runs of reference_loop one change before (the buffer's loads at L=2, with the
same least phase margins) the gain margin was at least 13.8 dB (ss_cold) and the unity-gain
frequency 150 to 220 kHz. The noise bench read 50.8 to 51.4 uVrms in external mode.

The first cut of the reference, before the changes of doc/notes/reference_design.md, read:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| reference_start, error_pct at -3 / +3 sigma (5.19 mV) | at most 5 % | 4.56 / 4.61 | 4.93 / 4.22 | 2.90 / 6.33 |
| reference_loop, least pm_deg of 10 samples | at least 45 deg | 66.5 | 58.0 | 69.9 |
| mode_change, excursion_mv | at most 60 mV | 12.7 | 12.7 | 21.2 |
| output_noise_internal, noise_uvrms (stretch) | at most 100 uVrms | 400.3 | 374.5 | 441.5 |

In those runs of the first cut the core loop kept at least 15.9 dB of gain margin (ss_cold) with its unity-gain
frequency between 409 and 571 kHz, and refgood ended at VIN at every corner. The noise bench
read 50.95, 50.82 and 51.43 uVrms in external mode.

## Opamp offset

On the last design (pair W=12 L=12, loads W=2 L=20), `signoff sim signoff/guest_rail.toml
ref_offset --corner tt --samples 30` gave a sample standard deviation of 0.934 mV (from -0.82 to
+3.58 mV), so the offsets of reference_start are -2.80 and +2.80 mV. On the first cut (pair W=6
L=6, loads W=4 L=8) the same run gave a mean of -0.27 mV and a standard deviation of 1.728 mV
(from -4.08 to +3.97 mV), and the row ran at -5.19 and +5.19 mV. Without mismatch the first cut
read -0.10 mV at tt, -2.26 mV at ss_cold and +1.48 mV at ff_hot, and 3.55, 1.20 and 5.49 mV once
its W=4 L=8 loads were lvt. This systematic part belongs to the bench, whose
output sits at 0.7 V, while PG sits at the VSG of a mirror unit below VIN in the core; the
reference's own benches carry the systematic offset of the core as it is.

## Filter capacitor of the string wired as an off transistor

**Seen.** In internal mode the output noise was 400 uVrms at tt, eight times the external-mode
figure. The noise at VREF matched the noise at vs up to about 10 kHz, so the 6 MOhm filter did
not filter.

**Cause.** ref_string places the filter capacitor as `XCF vf VSS VSS VSS
sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=9`. The pin order is drain, gate, source, body, so vf
lands on the drain and the gate on VSS. The device is off and gives only its overlap capacitance.
A scratch deck with an ideal 6 MOhm into this instance put the -3 dB point at 424 kHz, which is
about 62 fF against the intended 21 pF (1.26 kHz).

**Fix.** The gate belongs on vf: `XCF VSS vf VSS VSS ...`. Scratch copies of the tt, ss_cold and
ff_hot run folders of the noise bench with that one line changed gave the figures below. The
other benches of this note at tt, with the same change, are in the second table.

| Scratch run with the gate on vf | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise_uvrms | 99.8 | 97.8 | 105.4 |
| external_uvrms | 50.9 | 50.8 | 51.4 |

| Scratch run at tt with the gate on vf | Given netlist | Gate on vf |
|---|---|---|
| mode rise_mv | 12.7 | 133.7 |
| ref_start vref_v at 95 to 100 us, offset 0 | 0.9001 V | 0.643 V |

The correct capacitor exposes two further problems, which the miswired one hides:

- When REFSEL rises, the switch joins the filter capacitor, held at 0 V while the reference was
  off, to VREF. The 10 kOhm outside source cannot hold VREF, which falls to 0.31 V, and VOUT
  falls to 1.060 V. Closing the switch only after the precharge has started removed the dip
  (doc/notes/reference_design.md, mode_change 2.6 mV at tt on the last design).
- On the 50 us supply ramp the precharge window ends at about 35 us (VIN 1.26 V), when vf has
  reached only 0.5 V. VREF then charges through 6 MOhm and is still 0.879 V at 600 us. A long
  window timer mended it (doc/notes/reference_design.md).

Even with the capacitor wired correctly, the internal-mode noise is close to the 100 uVrms stretch
limit and misses it at ff_hot. The per-device contributions of the same scratch run at tt put
92 % of the output noise power in the reference at 300 Hz (mostly flicker noise), 69 % at 3 kHz
(mostly channel noise) and 11 % at 30 kHz. The largest shares come from the core mirror (MP2,
MP3) and the opamp's input pair and loads, because the filter corner (1.26 kHz) lies inside the
band.

## Start on a slow ramp: reference_start misses at ff_hot

**Seen.** With +3 sigma of offset, VREF ends at 0.8430 V at ff_hot (6.33 %). The other five cases
meet 5 %.

**Cause.** VREF moves by about 8 mV for every millivolt of offset (0.9411 and 0.8585 V at -3 and
+3 sigma at tt), so 3 sigma alone is 4.6 %. At ff_hot the untrimmed VREF also sits 1.7 % low
(midpoint of the two cases 0.8846 V), and the two add up.

**Fix.** In this run, none. The pair grew to W=12 L=12 later, the offset sigma fell to 0.934 mV,
and the row is met at 2.99 % worst (doc/notes/reference_design.md).

## Start on a slow ramp: VREF close to VIN before refgood

On the given netlist, VREF rises almost to the supply while VIN ramps, and refgood rises before
VREF has settled (ref_start runs above, either offset):

| Corner | refgood rises at | VIN then | VREF then | VREF peak | VREF within 1 % after |
|---|---|---|---|---|---|
| tt | 35.1 us | 1.26 V | 1.17 V | 1.476 V at 43.3 us | 59.3 us |
| ss_cold | 44.2 us | 1.42 V | 1.26 V | 1.566 V at 52.2 us | 68.3 us |
| ff_hot | 26.6 us | 1.05 V | 0.96 V | 1.312 V at 35.4 us | 57.0 us |

**Cause.** Until VIN is high enough for the opamp, it pulls PG low and the mirror drives vs close
to VIN. The precharge window opens and closes during that time, so the precharge copies the wrong
level.

**Fix.** In this run, none. The long window timer and, later, the precharge delay timer of
doc/notes/reference_design.md followed; supply_start_internal reads 0.10, 0.97 and 0.56 % on the
last design (whole run at 65fad01). A trace of VREF on the ramp of the last design was not taken.

## Bench traps

- A `.noise` run writes no data while a save list is in place. The noise bench clears it with
  `delete all` before each .noise.
- QB and PG are ports of ref_split. Inside guest_rail their nets are xdut.xcore.xref.qb and
  xdut.xcore.xref.pg, and a .nodeset on xdut.xcore.xref.xsplit.pg stops ngspice with a syntax
  error.
- The same noise deck read 376.7 uVrms when run without the run folder's .spiceinit
  (ngbehavior=hsa) and 400.3 uVrms with it. Copy that file along when you rerun a deck by hand.
