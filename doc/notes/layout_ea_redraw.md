# Layout: ea redrawn with the replica, rise path, wake-up window and slew boost

layout/ea.tcl draws every device of xschem/ea.sch as it now stands, including the supply-step
replica and rise pull-up (M8, M8B, C4, MV1 to MV9, CV, MN1, MN2), the wake-up window (MW1 to
MW8, MI1 to MI4, CW) and the slew boost (MSA1 to MSA7, MSB1 to MSB5, MSL, MSLB). The devices
stand in five rows of guard-ringed groups, and the six MIM plates lie in two rows over them.
The redraw also mends three faults of the former drawing. A seam between its two MIM columns
ran through the droop-boost arrays (MB4, and MB3 partly under a plate). Each guard ring was
tied by one contact at a corner, about 2.8 kOhm from VSS at the far side of the MB1/MB4 ring.
GATE, sf, pg and VOUT each reached their MIM stacks through a single via2.

## Floor plan

Rows are numbered from the bottom. Sources and drains drop to metal2 tracks below their row,
and gates rise to tracks above it.
Every track runs left to a metal1 spine, one for each of 30 nets, and the ports are labelled
on the spines (VOUT on the metal3 between C2 and C1). Each guard ring encloses its row's
tracks, so no metal1 wire crosses a ring. The one exception to the track rule is za and xb in
row 2, described below.

| Row | Body | Group, units left to right |
|---|---|---|
| 1 | VSS | DB1 MB4 MB4 MB1 MV1 MB1 MB4 MB4 DB2, all W=1.6 L=4 |
| 1 | VSS | MW2 MV5 |
| 1 | VSS | MI2 MI4 MW3 MW6 |
| 1 | VSS | MW5 MW7 (lvt) |
| 2 | VSS | M13 M18 MB7 MB5 MB6 (16 fingers) |
| 2 | VSS | MV6 MV7 (2 fingers) |
| 2 | VSS | MSA6 (8 fingers) MSA5 MSA7 MSB3 MSB5 MSB4 (32 fingers) MSLB |
| 3 | VSS | tail mirror DT1 M11A M10 M9 M11B DT2 |
| 3 | VSS | n3 mirror DM1 MSA2 M7A M8B M17 M7B MSB2 DM2 |
| 3 | VSS | DN1 MN2 MN2 MN1 MN2 MN2 MN2 DN2 |
| 4 | VSS | input pair DI1 M1A M2A M2B M1B DI2 |
| 4 | VSS | M16 |
| 4 | VSS | M8 (lvt) |
| 4 | VSS | MW4 (2 fingers) MW8 MSL (2 fingers) CW |
| 5 | VIN | MSA1 DL1 M5A M6A M3 M4 M6B M5B DL2 MSB1 |
| 5 | VIN | detector DD1 MB3 MB3 MB2 MV2 MB3 MV3 MB2 MB3 MB3 DD2 |
| 5 | VIN | MV4 |
| 5 | VIN | M12 M14 M15 MW1 MI1 MI3 MSA3 MSA4 (8 fingers) MV8 MV9 (3 fingers) |

The input pair and its loads are as before. In the detector row, MB3, MB2 and the replica pair
MV2 and MV3 share one centroid, and MV1 sits in the middle of the MB1/MB4 units, so the replica
sees the same bias and the same gradient as the detector. M8B takes the place of the former M8
in the n3 mirror, and MSA2 and MSB2 stand beside M7A and M7B. The parallel copies in MB6, MV7,
MV9, MSA4, MSA6 and MSB4 are fingers of one device each, and MW4 and MSL (W=12) are two fingers
of 6 um, so that row 4 is no taller than the pair. LVS sums the fingers into the schematic's W
and unit count.

The leaks MSA7 and MSB5 (W=0.42 L=8) pull za and xb to VSS once the boost has released, and the
wiring on these nodes sets how long that takes. In row 2 neither net has a track below the row.
The diodes MSA5 and MSB3 reach za and xb on the tracks above through their gates, and each leak
stands to the right of its diode with source and drain swapped in the script, so that its drain
faces the diode's drain. The two drains are joined by a metal1 link 0.6 um under the devices.
Only adjacent strips can share such a link, so if you reorder the group, keep each leak next to
its diode. MSA6 leads the group to keep the za track above the row short. The gap below row 2
is 1 um wider to make up for the two missing tracks. Without it C2 and CV, which are placed
from the seam above row 3, come down onto the via2 of the bottom-plate ties below row 2
(capm.8).

## Plates

Each matched group lies wholly under one plate or under none. The check was made on the
written GDS, with every unit's diffusion against every capm shape.

| Plate | Size (um) | Top, bottom | Covers |
|---|---|---|---|
| C2 | 31 x 31 | sf, VOUT | tail mirror, M13 to MB6, MV6 and MV7 |
| C4 | 22 x 22 | sv, VIN | middle of the slew-boost output group (MSA7 to MSB4) |
| CV | 31 x 31 | pv, VSS | MN1 and MN2 |
| C1 | 45 x 45 | GATE, VOUT | input pair, loads with MSA1 and MSB1 |
| C3A | 31 x 31, turned half round | pg, VOUT | M8, MW4, MW8, MSL, CW |
| C3B | 31 x 31 | pg, VOUT | wiring only |

Row 1 (MB1, MB4, MV1 and the window devices), the n3 mirror with MSA2 and MSB2, the detector
with MV2 and MV3, MV4, M16 and the small p-channel devices are under no plate. The upper 31 um
plates stop 1 um below the devices of row 5. Only the slew-boost output group (MSA6 to MSLB)
straddles seams. It reaches from under C2 across C4 to CV and needs no matching. If you move a
group or a row, check the cover again, because the group starts ("at" in the script) are tied
to the plate edges.

C4 is 22 um wide, and the n3 mirror spans 28.1 um of diffusion, so C4 cannot cover the mirror
and is placed below it in the slot between C2 and CV. Its capm is centred on the axis between
M8B and M17 (70.96 um), so that its edge lies alike for each pair of the mirror. Its bottom edge
is 0.21 um above the via2 of its own VIN tie (capm.8 asks for 0.1 um), which leaves 1.18 um from
its top edge to the mirror's diffusion. The mirror and the other devices stand where they were,
and the script takes the position of C4 from M8B and M17.

capm must keep 1.34 um from metal3 of any other net (capm.11 in Magic), so a via stack stands
1.7 um left of the plate it ties, and the seam between C3A and C3B is 3.4 um wide, against
2.0 um elsewhere in the upper row. In the lower row C4 leaves 7.8 um to C2 and 10.2 um to CV.

## Plate connections

Every via of a plate connection is a 2 x 2 array. A top plate reaches its net through a metal4
strap, a via3 and a via2 array, and a metal2 strap laid in the free band between two rows of
tracks to a via1 array on the spine. GATE and sf stack all three levels on the spine itself.

| Connection | via3 cuts | via2 cuts | via1 cuts |
|---|---|---|---|
| C1 top to GATE | 4 | 4 | 4 |
| C2 top to sf | 4 | 4 | 4 |
| C3A and C3B tops to pg, one metal4 bridge across their seam | 4 | 4 | 4 |
| C4 top to sv | 4 | 4 | 4 |
| CV top to pv | 4 | 4 | 4 |
| C4 bottom to VIN | | 4 | 4 |
| CV bottom to VSS | | 4 | 4 |
| C1, C2, C3A and C3B bottoms to VOUT, metal3 bridges | | | |

The kit's via3 strip inside each MIM cell is left as generated.

## Guard rings

Every ring has licon and mcon contacts along all four sides under a closed metal1 frame, and
the frame is tied to its rail track by one via1 at the left side and one at the right side.

| Row | Rings | Contacts on top and bottom sides (licon/mcon) | Contacts on left and right sides |
|---|---|---|---|
| 1 | 4 | 9/8 to 132/125 | 35/33 |
| 2 | 3 | 11/11 to 165/156 | 35/33 |
| 3 | 3 | 53/50 to 84/79 | 41/39 |
| 4 | 4 | 4/4 to 106/100 | 60/57 |
| 5 | 4 | 9/8 to 94/89 | 59/55 |

## Area

The Magic bounding box is 132.35 x 92.7 um, and signoff records 12281 um2. The former drawing
was 104.05 x 78.4 um (8158 um2). The width is set by the upper row of plates, C1 with C3A and
C3B beside it, so the longer slew-boost group (now ending at 107.25 um) adds no area, and the
smaller C4 saves none.

## Checks

| Command | Result |
|---|---|
| `scripts/netlist.sh ea` | build/xschem/ea.spice, 73 devices |
| `scripts/layout.sh ea` | build/layout/ea/, Magic DRC 0 errors |
| `signoff run signoff/ea.toml` | SIGNOFF PASS. DRC no violation in KLayout and Magic. LVS 73 devices and 10 ports match. 2244 fF of wiring extracted. ea_phase_margin_block 70.9 deg at tt, 76.5 deg at ss_cold, 69.5 deg at ff_hot (at least 45). |
| `scripts/plot_layout.sh ea` | doc/plots/layout_ea.png |
| `signoff extract signoff/ea.toml ea` | build/extracted/ea.spice |

The wiring on the slew-boost nodes is the sum of the Cw entries that touch each net in
build/extracted/ea.spice. The last column is the drawing without MSA7 and MSB5, which still
had za and xb on tracks below row 2.

| Net | Wiring to VSS and all nets | Before the leaks |
|---|---|---|
| za | 52.2 fF | 62.3 fF |
| ya | 73.7 fF | 74.0 fF |
| xb | 65.2 fF | 73.9 fF |

The extracted netlist gives each MIM node pair this capacitance beyond the drawn value. Most of
it is the metal4-over-metal3 coupling that Magic's tech file adds inside every MIM, and the rest
is wiring between the same two nets. The netlist is used as extracted.

| Capacitor | Nodes | Drawn | Extracted beyond drawn |
|---|---|---|---|
| C1 | GATE, VOUT | 4.084 pF | 188 fF (4.6 %) |
| C2 | sf, VOUT | 1.946 pF | 89 fF (4.6 %) |
| C3 | pg, VOUT | 3.891 pF | 184 fF (4.7 %) |
| C4 | sv, VIN | 0.985 pF | 44 fF (4.5 %) |
| CV | pv, VSS | 1.946 pF | 98 fF (5.1 %) |
