# Layout: ea drawn with local spines

layout/ea.tcl draws every device of xschem/ea.sch (82 devices), including the two hold
nodes hd (MH1, MH2, CH) and hb (MH3, MH4, CH2), the tail boost (MT1, MT2) and the slew-boost
holds MZ1 and MZ2. The devices stand in four rows of guard-ringed groups under six MIM
plates. Each net leaves its devices on metal2 tracks inside its ring and reaches the other
rows on one metal1 spine. Only VIN and VSS run on spines at the left edge.
Every other spine is placed by the script in the nearest gap between rings, so the small
nodes stay beside their devices. The script prints the extent of each group (`ea: row ...`)
and the spine of each net (`ea: spine ...`).

## Device sizes

The table `sizes` at the top of the script holds one line for each schematic device: type,
width of one finger, length and fingers. A change of W, L or finger count is a one-line edit
there. Arrays (MB1, MB2, MB3, MB4, MN2) repeat one unit, and dummies borrow the size of the
device beside them. Parallel copies in MB6, MV7, MV9, MSA4, MSA6 and MSB4 are fingers of one
device, and MW4 and MSL are two fingers of 6 um. CH2 (W=32 in the schematic) is four fingers
of 8 um, so it fits the 8 um height of row 1. LVS sums them into the schematic's W and m.

CH2 is a gate capacitor with every diffusion on VSS. Its source and drain contacts cover only
10 % of each finger, in the middle (the `cover` table beside `sizes`), and the VSS strips
reach up to them. Full-width contacts beside its four 8 um gates put about 3 fF more on hb.

## Floor plan

Rows are numbered from the bottom. Rows 1 to 3 are n-channel rows on VSS, and row 4 is the
p-channel row on VIN. Sources and drains drop to tracks below their row, and gates rise to
tracks above it. Tracks whose extents do not overlap share a level, so a row is only as tall
as its busiest stretch.

| Row | Group | Units left to right | x (um) |
|---|---|---|---|
| 4 | slewp | MSA3 MSA4 (8 fingers) | 4.5 to 13.6 |
| 4 | loads | MSA1 DL1 M5A M6A M3 M4 M6B M5B DL2 MSB1 | 15.1 to 47.7 |
| 4 | enable | M14 M15 M12 | 53.7 to 66.2 |
| 4 | windowp | MW1 MI1 MI3 MH1 MH3 | 71.7 to 80.3 |
| 4 | detector | DD1 MB3 MB3 MB2 MV2 MB3 MV3 MB2 MB3 MB3 DD2 | 103.7 to 136.3 |
| 4 | rise | MV4 MV8 MV9 (3 fingers) | 137.8 to 148.0 |
| 3 | pair | DI1 M1A M2A M2B M1B DI2 | 4.5 to 41.1 |
| 3 | follow | M16 M18 M13 M8 | 53.7 to 60.2 |
| 3 | window | MI4 MI2 MW2 CW | 71.7 to 89.8 |
| 3 | bias | DB1 MB4 MB4 MB1 MV1 MB1 MB4 MB4 DB2 | 101.2 to 146.8 |
| 2 | mirror | DM1 MSA2 M7A M8B M17 M7B MSB2 DM2 | 4.5 to 33.6 |
| 2 | na | DN1 MN2 MN2 MN1 MN2 MN2 MN2 DN2 | 68.2 to 92.8 |
| 2 | clamp | MB7 MB5 MB6 (16 fingers) MW5 | 101.2 to 119.6 |
| 2 | hold | MH2 CH | 121.1 to 131.7 |
| 2 | replica | MV5 MV6 MV7 MW7 | 133.3 to 144.1 |
| 1 | tail | DT1 M11A M10 M9 M11B DT2 | 4.5 to 23.1 |
| 1 | slewa | MSA7 MSA5 MSA6 (8 fingers) MSL MZ1 | 24.6 to 47.5 |
| 1 | slewb | MZ2 MSB3 MSB4 (32 fingers) MSLB | 53.7 to 85.2 |
| 1 | boost | MT2 MT1 | 86.8 to 91.9 |
| 1 | steer | MH4 MW3 MW4 MW8 MW6 | 101.2 to 113.5 |
| 1 | timer | CH2 (4 fingers) | 115.1 to 133.5 |

The amplifier stands in one column at the left: loads over the pair, the n3 mirror below the
pair and the tail mirror at the bottom. MSA1 and MSB1 end the load row and MSA2 and MSB2 end
the mirror row, so the slew-boost nodes ya and xb leave both rows at the column's edges. The
window and hold devices stand in a second column, with their p-channel half in row 4 directly
over the n-channel half in row 3. The detector stands over its bias units, and the droop-boost
mirrors, clamps and replica below them, in a third column. The steer group (MW3 to MW8) stands in
row 1 at the foot of that column, so its drains pg and pv reach their spines in a few microns
instead of running 40 um along row 2.

The hb timer follows the hd timer. MH3 stands beside MH1 at the right end of windowp and
shares its wn gate track. MH4 opens the steer group, where its drain is 7 um from the hb spine
and its gate joins the vbn track of MW4 and MW8. CH2 has a ring of its own (timer) beside
steer, under the hold group. MT1 ends the boost group, so it is the nearest hb gate to the
spine on the left. MZ1 ends slewa, next to MSA5 and MSA6 on za, and MZ2 opens slewb beside
MSB3 and the xb spine. Both gates join w on one track above row 1.

M12 is 8.6 um long at L=8, so the enable group now ends at 66.2 um. The window column moved
8 um right to 71.5 um to keep a gap between enable and windowp. slewb, follow and enable
start at 53.5 um instead of 52 um, which gives back to the gap at 48 um the 1.5 um that MZ1
takes from row 1.

Three gaps between the columns hold the local spines. The left edge holds VSS, VIN, ya and
za. za is pinned there (`prefer`), because MZ1 would otherwise draw it into the gap at 48 um,
which GATE needs. The gap at 48 to 53 um holds n3, sf, xb, sv, tail, GATE and d1. The gap at
66.5 to 71.5 um holds d2, enb, wn and tw, and the gap at 93 to 100.5 um holds w, vbn, na, hd,
bx, hb and pg. The detector nodes (pg, bx, pv, na, hd) keep 1.1 um between spines instead of
the usual 0.69 um, to cut the coupling between them. pv, bu and pu run at the right edge
beside the rise and replica groups. pv moved there when MH4 shifted MW6 to the right, which
left room in the gap for hb. aux stays inside the tail group's gap.

If you move a group, the spines follow, but a gap can fill up, in which case the script puts
a spine in the next free gap and the track grows. Check the `ea: spine` lines after a change.

## Plates

Each matched group lies wholly under one plate or under none. The script checks this on
every run, unit by unit against each capm rectangle, and stops with an error if a group is
partly covered. It prints the result (`ea: group ... under ...`).

| Plate | Size (um) | Turned | Top, bottom | Covers |
|---|---|---|---|---|
| C2 | 31 x 31 | half round | sf, VOUT | tail, mirror, part of slewa |
| C4 | 22 x 22 | half round | sv, VIN | parts of slewa and slewb |
| C3B | 31 x 31 | no | pg, VOUT | na, boost, part of slewb |
| CV | 31 x 31 | no | pv, VSS | timer, hold, parts of steer, clamp and replica |
| C1 | 45 x 45 | half round | GATE, VOUT | pair, loads, slewp |
| C3A | 31 x 31 | half round | pg, VOUT | enable, windowp, most of follow, part of window |

The detector and bias groups are under no plate. CH2 is not matched and sits wholly under
CV, whose bottom plate is VSS like its diffusions. The lower plates stand on row 1 and reach
the seam above row 2. The upper plates start 2 um higher and extend above row 4. A plate
turned half round has its bottom-plate via3 strip on the left and is tied from its right
edge. capm must keep 1.34 um from metal3 of another net, so every tie stack stands 1.7 um
from its plate, and a seam that holds a stack is 3.4 um wide.

## Plate connections

Every via on a plate connection is a 2 x 2 array. A top plate reaches its net through a metal4
tab, a via3 and a via2 array, and a metal2 strap in the band between two rows to a via1 array
on the net's spine.

| Connection | Band | via3 cuts | via2 cuts | via1 cuts |
|---|---|---|---|---|
| C2 top to sf | rows 1 and 2 | 4 | 4 | 4 |
| C4 top to sv | rows 1 and 2 | 4 | 4 | 4 |
| CV top to pv | rows 1 and 2 | 4 | 4 | 4 |
| C1 top to GATE | rows 3 and 4 | 4 | 4 | 4 |
| C3A top to pg, C3B through a metal4 bridge | rows 3 and 4 | 4 | 4 | 4 |
| C4 bottom to VIN, strap below row 1 | | | 4 | 4 |
| CV bottom to VSS, strap below row 1 | | | 4 | 4 |
| C1, C2, C3A and C3B bottoms to VOUT, metal3 bridges | | | | |

VOUT is labelled on the metal3 bridge between C2 and C1. The kit's via3 strip inside each MIM
cell is left as generated.

## Guard rings

Each of the 21 groups has its own ring, with licon and mcon contacts along all four sides under
a closed metal1 frame. The frame is tied to the rail track by one via1 at its left side and one
at its right side. No metal1 crosses a ring, because spines run only in the gaps between
rings. The p-channel groups sit in four n-wells, one for each cluster of groups closer than
2.5 um, which keeps the VIN to substrate capacitance about 57 fF lower than one well over
the whole row. The longer M12 and the added MH3 widen two of them, and VIN to VSS is now
218 fF (203 fF before).

## Area

The Magic bounding box is 150.1 x 81.4 um, and signoff records 12221 um2 (12112 um2 before
the hb timer was added). The rows are 64.0 um tall. The plates set the height, and the
lower plate row and the upper row with the plate-free detector set the width. The 1.3 um of
extra width is the pv spine at the right edge.

## Checks

| Command | Result |
|---|---|
| `make netlist` | build/xschem/ea.spice, 82 devices |
| `make layout` | Magic DRC 0 errors, every matched group wholly under one plate or none, the wiring table below |
| `signoff run signoff/ea.toml` | SIGNOFF PASS. KLayout and Magic DRC clean, LVS match, ea.wiring_fF 1697 (all extracted capacitors), area 12221 um2, ea_phase_margin_block 70.0 deg at ff_hot (at least 45, 70.0 to 76.9 over the three corners) |
| `scripts/plot_layout.sh ea` | doc/plots/layout_ea.png |

`make layout` runs `signoff extract signoff/ea.toml ea` and then scripts/wiring.py, which sums
for each node the extracted capacitors that touch it. Every capacitor between the two plate
nets of a MIM is left out, because Magic's tech file adds metal4-over-metal3 coupling inside
each MIM (593 fF in this drawing). The table is a figure only, and the script fails only when
the netlist is missing or cannot be read. The budget is 25 fF on each small node and 1.0 pF
for the cell.

The table below was printed by `make netlist layout` for this drawing. The Before column is
the drawing before the hb timer, MZ1 and MZ2 were added, with M12 at W=1 L=0.5.

| Node | Wiring (fF) | Before (fF) | Within 25 fF |
|---|---|---|---|
| tw | 24.4 | 24.1 | yes |
| w | 36.6 | 28.0 | no |
| wn | 15.6 | 15.4 | yes |
| bx | 58.0 | 57.8 | no |
| bu | 13.6 | 13.1 | yes |
| pu | 13.5 | 12.8 | yes |
| na | 31.7 | 31.7 | no |
| ya | 19.6 | 19.6 | yes |
| za | 39.3 | 35.8 | no |
| xb | 34.9 | 32.8 | no |
| pg | 46.6 | 47.7 | no |
| pv | 19.2 | 21.9 | yes |
| hd | 32.2 | 33.1 | no |
| hb | 35.2 | | no |
| sl | 7.5 | 7.4 | yes |
| slb | 18.8 | 18.9 | yes |
| tb | 2.9 | 4.0 | yes |
| pw | 3.6 | 3.6 | yes |
| pw2 | 2.4 | 2.5 | yes |
| whole cell | 1103.6 | 1039.6 | no (1.0 pF budget) |

Eight nodes and the cell total are over budget: w (36.6 fF), bx (58.0 fF), na (31.7 fF),
za (39.3 fF), xb (34.9 fF), pg (46.6 fF), hd (32.2 fF) and hb (35.2 fF). The largest share
of every node but pv is its capacitance to VSS. hb has 18.5 fF to VSS, most of it along the
25 um track from the spine to CH2's gate and in CH2's gate contacts, and about 3 fF each
to pg, vbn and w. w grew by 8.6 fF because its gate track in row 1 now runs from MZ1 at 47 um to
MW6 at 112 um. za and xb grew by 3.5 and 2.1 fF with the drains of MZ1 and MZ2. Of the
64 fF added to the cell, about 35 fF is hb, 14 fF the growth of w, za and xb, and 15 fF the
n-well around M12 and MH3. The largest items of the cell total are VIN to VSS (218 fF, mostly n-well) and
the bottom plates to VSS (116 fF).

## Variants tried

These placements of the hb timer were drawn and extracted with `make layout` but not
committed. The second and third were also run through signoff (SIGNOFF PASS, area 12202 um2).
All four have MH4 beside CH2 and the third column 1.1 um further right, with pv in the gap
at 101.5 um.

| Variant | Result |
|---|---|
| MH4 and CH2 in one ring after steer, MT1 at the left of boost | hb 41.6, w 36.0 fF, total 1114.3 fF |
| As above, MT1 at the right of boost | hb 40.8, tb 2.9 fF, total 1112.9 fF |
| As above, CH2 contacted over 10 % of each finger | hb 37.7, pg 49.0, pv 22.3 fF, total 1109.8 fF |
| CH2 ahead of MH4, MT1 at the left of boost | hb 44.9 fF, total 1120.5 fF |

Moving MH4 to the head of steer and the third column back to 101 um saved another 2.5 fF on
hb and about 5 fF on vbn. pv went to the right edge, and pg and pv each dropped by about 3 fF. A small ring in row 2 for MZ1 and MZ2 was not
drawn, because either za or w would then run about 30 um further.
