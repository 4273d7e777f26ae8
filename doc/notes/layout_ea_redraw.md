# Layout: ea drawn with local spines

layout/ea.tcl draws every device of xschem/ea.sch (77 devices), including the hold node hd
(MH1, MH2, CH) and the tail boost (MT1, MT2). The devices stand in four rows of guard-ringed
groups under six MIM plates. Each net leaves its devices on metal2 tracks inside its ring and
reaches the other rows on one metal1 spine. Only VIN and VSS run on spines at the left edge.
Every other spine is placed by the script in the nearest gap between rings, so the small
nodes stay beside their devices. The script prints the spine of each net (`ea: spine ...`).

## Device sizes

The table `sizes` at the top of the script holds one line for each schematic device: type,
width of one finger, length and fingers. A change of W, L or finger count is a one-line edit
there. Arrays (MB1, MB2, MB3, MB4, MN2) repeat one unit, and dummies borrow the size of the
device beside them. Parallel copies in MB6, MV7, MV9, MSA4, MSA6 and MSB4 are fingers of one
device, and MW4 and MSL are two fingers of 6 um. LVS sums them into the schematic's W and m.

## Floor plan

Rows are numbered from the bottom. Rows 1 to 3 are n-channel rows on VSS, and row 4 is the
p-channel row on VIN. Sources and drains drop to tracks below their row, and gates rise to
tracks above it. Tracks whose extents do not overlap share a level, so a row is only as tall
as its busiest stretch.

| Row | Group | Units left to right | x (um) |
|---|---|---|---|
| 4 | slewp | MSA3 MSA4 (8 fingers) | 4.5 to 13.6 |
| 4 | loads | MSA1 DL1 M5A M6A M3 M4 M6B M5B DL2 MSB1 | 15.1 to 47.7 |
| 4 | enable | M14 M15 M12 | 52.2 to 57.3 |
| 4 | windowp | MW1 MI1 MI3 MH1 | 63.7 to 70.8 |
| 4 | detector | DD1 MB3 MB3 MB2 MV2 MB3 MV3 MB2 MB3 MB3 DD2 | 103.7 to 136.3 |
| 4 | rise | MV4 MV8 MV9 (3 fingers) | 137.8 to 148.0 |
| 3 | pair | DI1 M1A M2A M2B M1B DI2 | 4.5 to 41.1 |
| 3 | follow | M16 M18 M13 M8 | 52.2 to 58.8 |
| 3 | window | MI4 MI2 MW2 CW | 63.7 to 81.8 |
| 3 | bias | DB1 MB4 MB4 MB1 MV1 MB1 MB4 MB4 DB2 | 101.2 to 146.8 |
| 2 | mirror | DM1 MSA2 M7A M8B M17 M7B MSB2 DM2 | 4.5 to 33.6 |
| 2 | na | DN1 MN2 MN2 MN1 MN2 MN2 MN2 DN2 | 68.2 to 92.8 |
| 2 | clamp | MB7 MB5 MB6 (16 fingers) MW5 | 101.2 to 119.6 |
| 2 | hold | MH2 CH | 120.8 to 131.4 |
| 2 | replica | MV5 MV6 MV7 MW7 | 132.6 to 143.5 |
| 1 | tail | DT1 M11A M10 M9 M11B DT2 | 4.5 to 23.1 |
| 1 | slewa | MSA7 MSA5 MSA6 (8 fingers) MSL | 24.6 to 46.0 |
| 1 | slewb | MSB3 MSB4 (32 fingers) MSLB | 52.2 to 82.2 |
| 1 | boost | MT1 MT2 | 83.4 to 88.5 |
| 1 | steer | MW3 MW4 MW8 MW6 | 101.2 to 108.5 |

The amplifier stands in one column at the left: loads over the pair, the n3 mirror below the
pair and the tail mirror at the bottom. MSA1 and MSB1 end the load row and MSA2 and MSB2 end
the mirror row, so the slew-boost nodes ya and xb leave both rows at the column's edges. The
window and hold devices stand in a second column, with their p-channel half in row 4 directly
over the n-channel half in row 3. The detector stands over its bias units, and the droop-boost
mirrors, clamps and replica below them, in a third column. The steer group (MW3 to MW8) stands in
row 1 at the foot of that column, so its drains pg and pv reach their spines in a few microns
instead of running 40 um along row 2.

Three gaps between the columns hold the local spines. The left edge holds VSS, VIN, ya and
za. The gap at 46.5 to 51.7 um holds n3, xb, tail, GATE, sf, sv and d1. The gap at 59 to 63 um
holds d2, wn, tw and enb, and the gap at 93 to 100.5 um holds w, vbn, na, hd, bx, pg and pv.
The detector nodes (pg, bx, pv, na, hd) keep 1.1 um between spines there instead of the
usual 0.69 um, to cut the coupling between them. The third column starts 2 um further right
than in the first local-spine drawing to make room for this.
bu and pu run at the right edge beside the rise and replica groups, and aux stays inside the
tail group's gap. If you move a group, the spines follow, but a gap can fill up, in which case
the script puts a spine in the next free gap and the track grows. Check the `ea: spine` lines
after a change.

## Plates

Each matched group lies wholly under one plate or under none. The script checks this on
every run, unit by unit against each capm rectangle, and stops with an error if a group is
partly covered. It prints the result (`ea: group ... under ...`).

| Plate | Size (um) | Turned | Top, bottom | Covers |
|---|---|---|---|---|
| C2 | 31 x 31 | half round | sf, VOUT | tail, mirror, part of slewa |
| C4 | 22 x 22 | half round | sv, VIN | part of slewb |
| C3B | 31 x 31 | no | pg, VOUT | na, part of slewb and boost |
| CV | 31 x 31 | no | pv, VSS | parts of steer, clamp, hold and replica |
| C1 | 45 x 45 | half round | GATE, VOUT | pair, loads, slewp |
| C3A | 31 x 31 | half round | pg, VOUT | enable, windowp, follow, part of window |

The detector and bias groups are under no plate. The lower plates stand on row 1 and reach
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

Each of the 20 groups has its own ring, with licon and mcon contacts along all four sides under
a closed metal1 frame. The frame is tied to the rail track by one via1 at its left side and one
at its right side. No metal1 crosses a ring, because spines run only in the gaps between
rings. The p-channel groups sit in four n-wells, one for each cluster of groups closer than
2.5 um, which keeps the VIN to substrate capacitance about 57 fF lower than one well over
the whole row.

## Area

The Magic bounding box is 148.8 x 81.4 um, and signoff records 12112 um2 (11949 um2 before
the gap at 93 um was widened). The rows are 64.5 um tall, 2.5 um less than before, because
row 2 no longer holds the 6 um steer devices. The plates set the height, and the lower plate
row and the upper row with the plate-free detector set the width.

## Checks

| Command | Result |
|---|---|
| `make netlist` | build/xschem/ea.spice, 77 devices |
| `make layout` | Magic DRC 0 errors, every matched group wholly under one plate or none, the wiring table below |
| `signoff run signoff/ea.toml` | SIGNOFF PASS. KLayout and Magic DRC clean, LVS match, ea.wiring_fF 1623 (all extracted capacitors), area 12112 um2, ea_phase_margin_block 70.0 deg at ff_hot (at least 45, 70.0 to 76.9 over the three corners) |
| `scripts/plot_layout.sh ea` | doc/plots/layout_ea.png |

`make layout` runs `signoff extract signoff/ea.toml ea` and then scripts/wiring.py, which sums
for each node the extracted capacitors that touch it. Every capacitor between the two plate
nets of a MIM is left out, because Magic's tech file adds metal4-over-metal3 coupling inside
each MIM (583 fF in this drawing). The table is a figure only, and the script fails only when
the netlist is missing or cannot be read. The budget is 25 fF on each small node and 1.0 pF
for the cell.

The table below was printed by `make layout` for this drawing. The Before column is the
drawing with steer in row 2 and the third column at 99 um.

| Node | Wiring (fF) | Before (fF) | Within 25 fF |
|---|---|---|---|
| tw | 24.1 | 23.8 | yes |
| w | 28.0 | 31.4 | no |
| wn | 15.4 | 15.1 | yes |
| bx | 57.8 | 56.8 | no |
| bu | 13.1 | 13.6 | yes |
| pu | 12.8 | 13.1 | yes |
| na | 31.7 | 34.1 | no |
| ya | 19.6 | 19.9 | yes |
| za | 35.8 | 36.2 | no |
| xb | 32.8 | 33.7 | no |
| pg | 47.7 | 54.9 | no |
| pv | 21.9 | 31.1 | yes |
| hd | 33.1 | 34.1 | no |
| sl | 7.4 | 7.4 | yes |
| slb | 18.9 | 18.9 | yes |
| tb | 4.0 | 4.0 | yes |
| pw | 3.6 | 3.5 | yes |
| pw2 | 2.5 | 2.4 | yes |
| whole cell | 1039.6 | 1064.8 | no (1.0 pF budget) |

Seven nodes and the cell total are still over budget. The largest share of every node but pv
is its capacitance to VSS (10 to 22 fF). bx is the worst node, because its matched arrays spread
it over the detector, the bias units, the na mirror and the clamps, and it keeps 22 fF to VSS
and 9 fF to pg. pg and pv still couple by 11 fF through their neighbouring tracks in the
detector and bias rows, and pg has 11 fF to VIN in the detector row. The largest items of the
cell total are VIN to VSS (203 fF, mostly n-well) and the bottom plates to VSS (118 fF).

## Variants tried

These variants were drawn and extracted with `make layout` but not committed. Only the
second was also run through signoff (SIGNOFF PASS).

| Variant | Result |
|---|---|
| Steer in row 1, third column at 99 um | pg 49.9, pv 24.5, na 32.0, hd 34.0 fF, total 1039.9 fF |
| Third column 3 um further right, 1.3 um spine pitch | tw 25.0, na 30.4, pv 21.3, hd 32.5 fF (others within 0.8 fF), total 1039.6 fF, area 12193 um2 |
| Track pitch 0.6 um or 0.7 um in every row | total 1043.9 or 1052.6 fF, small nodes 1 to 4 fF lower |
| Track pitch 1.0 um above row 4 and below row 3 | bx 54.8, pg 44.0, pv 18.6 fF, total 1054.3 fF |
| MH1 in a ring of its own at 88 um in row 4 | hd 28.9 fF, but wn 26.1 fF and total 1046.0 fF |

A wider track pitch near the detector helps bx and pg but costs more total than it saves,
because the rows and rings grow. Moving MH1 shifts the load from hd to wn. Moving the hold
group beside the window column was not drawn.
