# Error amplifier layout

snap internal
load ea

# Convert microns to internal units
proc u {x} { return [expr {round($x * 200)}] }

# Paint a box in microns
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Draw a via1 centred on a point
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }

# Generate one cell per device size
proc unit {key type w l} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type gen_$key w $w l $l nf 1 guard 0 botc 0
    set def [instance list celldef gen_$key]
    select cell gen_$key
    delete
    set ::unit($key) [list $def $w $l [string index $type 0]]
}

unit nin   nfet_01v8_lvt 10  5
unit pload pfet_01v8_lvt 4   2
unit n12   nfet_01v8     1   2
unit n42   nfet_01v8     4   2
unit n22   nfet_01v8     2   2
unit n0812 nfet_01v8     0.8 2
unit n164  nfet_01v8     1.6 4
unit n1005 nfet_01v8     10  0.5
unit n0505 nfet_01v8     0.5 0.5
unit n105  nfet_01v8     1   0.5
unit p105  pfet_01v8     1   0.5
unit p0505 pfet_01v8     0.5 0.5

# Set row baselines and tracks
# Each row is {diffusion bottom, widest device}. Sources and drains drop to metal2 tracks
# below the row and gates rise to tracks above it; nets in one brace share a track level
# because their groups do not overlap.
set row(1) {3.0 1.6}
set row(2) {11.7 4}
set row(3) {23.4 10}
set row(4) {41.7 4}
set bottom(1) {VSS pg bx}
set bottom(2) {VSS tail aux n3 GATE sf bx}
set bottom(3) {VSS tail d1 d2 GATE sf}
set bottom(4) {VIN d1 d2 GATE n3 pg bx}
set top(1) {vbn}
set top(2) {{aux n3 bx} vbn enb}
set top(3) {VFB VREF n3}
set top(4) {{d1 pg} d2 EN}

foreach r {1 2 3 4} {
    lassign $row($r) yb wmax
    set k 0
    foreach net $bottom($r) {
        set track(b,$r,$net) [expr {$yb - 1.3 - 0.6 * $k}]
        incr k
    }
    set k 0
    foreach nets $top($r) {
        foreach net $nets { set track(t,$r,$net) [expr {$yb + $wmax + 1.6 + 0.6 * $k}] }
        incr k
    }
    set cursor($r) 19.0
}

# Assign spine columns
# Every net that leaves its row runs up a metal1 spine left of the rows. pg alone has its
# spine right of the capacitors, next to the C3 top plates.
set k 0
foreach net {VSS VIN GATE sf n3 tail d1 d2 bx vbn aux enb EN VFB VREF} {
    set spinex($net) [expr {1.0 + $k}]
    incr k
}
set spinex(pg) 104.5

# Place a device by its channel centre and diffusion bottom
proc place {name key xc r} {
    lassign $::unit($key) def w l kind
    set yb [lindex $::row($r) 0]
    # The generator centres a cell on its poly, so the channel sits 31 (n) or 36 (p)
    # internal units below the cell origin.
    set off [expr {$kind eq "p" ? 36 : 31}]
    getcell $def child 0 0 parent [u $xc] [expr {[u $yb] + [u [expr {$w / 2.0}]] + $off}]
    identify $name
    set gtop [expr {$kind eq "p" ? 0.435 : 0.39}]
    set ::dev($name) [list $xc $yb $w $l $r [expr {$yb + $w + $gtop}]]
}

# Drop a source or drain to its track below the row
proc sd {name side net} {
    lassign $::dev($name) xc yb w l r
    set x [expr {$side eq "s" ? $xc - $l / 2.0 - 0.145 : $xc + $l / 2.0 + 0.145}]
    set y $::track(b,$r,$net)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$yb + min(0.2, $w / 2.0)}]
    via1 $x $y
    lappend ::xs(b,$r,$net) $x
}

# Raise a gate to its track above the row
proc gate {name net} {
    lassign $::dev($name) xc yb w l r gtop
    set y $::track(t,$r,$net)
    rect metal1 [expr {$xc - 0.15}] [expr {$gtop - 0.2}] [expr {$xc + 0.15}] [expr {$y + 0.16}]
    via1 $xc $y
    lappend ::xs(t,$r,$net) $xc
}

# Tie gate to drain
proc diode {name} {
    lassign $::dev($name) xc yb w l r gtop
    rect metal1 [expr {$xc + $l / 2.0 - 0.2}] [expr {$yb + $w - 0.2}] [expr {$xc + $l / 2.0 + 0.26}] $gtop
}

# Short a dummy to its rail
proc dummy {name rail} {
    lassign $::dev($name) xc yb w l r gtop
    rect metal1 [expr {$xc - $l / 2.0 - 0.26}] [expr {$yb + $w - 0.2}] [expr {$xc + $l / 2.0 + 0.26}] $gtop
    sd $name s $rail
}

# Connect a track to its spine
proc spine {ch r net} {
    set x $::spinex($net)
    set y $::track($ch,$r,$net)
    via1 $x $y
    lappend ::xs($ch,$r,$net) $x
    lappend ::ys($net) $y
}

# Place a group in a row and ring it with taps tied to the rail
proc group {r pitch members rail} {
    set first [lindex $members 1]
    set l [lindex $::unit($first) 2]
    set xc [expr {$::cursor($r) + 0.67 + $l / 2.0 + 0.29}]
    set wmax 0
    foreach {name key} $members {
        place $name $key $xc $r
        set wmax [expr {max($wmax, [lindex $::unit($key) 1])}]
        set xc [expr {$xc + $pitch}]
    }
    set yb [lindex $::row($r) 0]
    set x1 [expr {$::cursor($r) + 0.17}]
    set x2 [expr {$xc - $pitch + $l / 2.0 + 0.79}]
    set y1 [expr {$yb - 0.5}]
    set y2 [expr {$yb + $wmax + 0.75}]
    if {$rail eq "VIN"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    set a [expr {$x1 - 0.17}]; set b [expr {$y1 - 0.17}]
    set c [expr {$x2 + 0.17}]; set d [expr {$y2 + 0.17}]
    foreach {sx1 sy1 sx2 sy2 along} [list $a $b $c $y1 x $a $y2 $c $d x $a $y1 $x1 $y2 y $x2 $y1 $c $y2 y] {
        rect $diff $sx1 $sy1 $sx2 $sy2
        rect locali $sx1 $sy1 $sx2 $sy2
        if {$along eq "x"} {
            rect $cont [expr {$x1 + 0.3}] $sy1 [expr {$x2 - 0.3}] $sy2
        } else {
            rect $cont $sx1 [expr {$y1 + 0.3}] $sx2 [expr {$y2 - 0.3}]
        }
    }
    # Tie the ring at its lower left corner, which has no contact, to the rail track
    set x [expr {$x1 - 0.085}]
    rect viali [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] $x1 $y1
    set y $::track(b,$r,$rail)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y1 + 0.09}]
    via1 $x $y
    lappend ::xs(b,$r,$rail) $x
    set ::ring($r,[lindex $members 0]) [list $a $b $c $d]
    set ::cursor($r) [expr {$c + 1.0}]
}

# Place MB1 and MB4 as twelve equal units
# MB4 is drawn as ten MB1-sized units in parallel, five each side of the two MB1 units,
# with a dummy at each end.
group 1 5.0 {
    DB1 n164 MB4_1 n164 MB4_2 n164 MB4_3 n164 MB4_4 n164 MB4_5 n164 MB1A n164
    MB1B n164 MB4_6 n164 MB4_7 n164 MB4_8 n164 MB4_9 n164 MB4_10 n164 DB2 n164
} VSS
foreach name {DB1 DB2} { dummy $name VSS }
foreach name {MB1A MB1B} { sd $name s VSS; sd $name d pg; gate $name vbn }
for {set i 1} {$i <= 10} {incr i} { sd MB4_$i s VSS; sd MB4_$i d bx; gate MB4_$i vbn }

# Place tail mirror with dummies
group 2 3.0 {DT1 n42 M11A n42 M10 n22 M9 n0812 M11B n42 DT2 n42} VSS
foreach name {DT1 DT2} { dummy $name VSS }
foreach name {M11A M10 M9 M11B} { sd $name s VSS }
foreach name {M11A M9 M11B} { sd $name d tail }
sd M10 d aux
diode M10
foreach name {M11A M10 M11B} { gate $name aux }
gate M9 vbn

# Place n3 mirror group with dummies
group 2 3.0 {DM1 n12 M7A n12 M8 n12 M17 n12 M7B n12 DM2 n12} VSS
foreach name {DM1 DM2} { dummy $name VSS }
foreach name {M7A M8 M17 M7B} { sd $name s VSS; gate $name n3 }
foreach name {M7A M7B} { sd $name d n3; diode $name }
sd M8 d GATE
sd M17 d sf

# Place clamps and boost output
set members {M13 n0505 M18 n0505 MB7 n0505 MB5 n105}
for {set i 1} {$i <= 16} {incr i} { lappend members MB6_$i n105 }
group 2 1.5 $members VSS
foreach {name net} {M13 n3 M18 sf MB7 bx MB5 bx} { sd $name s VSS; sd $name d $net }
foreach name {M13 M18 MB7} { gate $name enb }
diode MB5
gate MB5 bx
for {set i 1} {$i <= 16} {incr i} { sd MB6_$i s VSS; sd MB6_$i d GATE; gate MB6_$i bx }

# Place input pair ABBA
# Each side is two W=10 halves in common centroid, with a dummy at each end.
group 3 6.0 {DI1 nin M1A nin M2A nin M2B nin M1B nin DI2 nin} VSS
foreach name {DI1 DI2} { dummy $name VSS }
foreach name {M1A M1B} { sd $name s tail; sd $name d d1; gate $name VFB }
foreach name {M2A M2B} { sd $name s tail; sd $name d d2; gate $name VREF }

# Place undershoot follower
group 3 1.5 {M16 n1005} VSS
sd M16 s sf
sd M16 d GATE
gate M16 n3

# Place loads and mirrors interdigitated
# Order M5A M6A M3 M4 M6B M5B, symmetric about the centre, with a dummy at each end.
group 4 3.0 {DL1 pload M5A pload M6A pload M3 pload M4 pload M6B pload M5B pload DL2 pload} VIN
foreach name {DL1 DL2} { dummy $name VIN }
foreach name {M5A M6A M3 M4 M6B M5B} { sd $name s VIN }
foreach {name net} {M5A GATE M5B GATE M6A n3 M6B n3 M3 d1 M4 d2} { sd $name d $net }
foreach name {M3 M4} { diode $name }
foreach name {M5A M3 M5B} { gate $name d1 }
foreach name {M6A M4 M6B} { gate $name d2 }

# Place detector interdigitated
# Seven units MB3 MB3 MB2 MB3 MB2 MB3 MB3, with a dummy at each end.
group 4 3.0 {
    DD1 pload MB3_1 pload MB3_2 pload MB2_1 pload MB3_3 pload MB2_2 pload
    MB3_4 pload MB3_5 pload DD2 pload
} VIN
foreach name {DD1 DD2} { dummy $name VIN }
foreach name {MB2_1 MB2_2} { sd $name s VIN; sd $name d pg; diode $name; gate $name pg }
foreach name {MB3_1 MB3_2 MB3_3 MB3_4 MB3_5} { sd $name s VIN; sd $name d bx; gate $name pg }

# Place enable switches
group 4 1.5 {M12 p105 M14 p0505 M15 p0505} VIN
foreach {name net} {M12 GATE M14 d1 M15 d2} { sd $name s VIN; sd $name d $net; gate $name EN }

# Cover p-channel row with n-well
set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
foreach key [array names ring 4,*] {
    lassign $ring($key) a b c d
    set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
    set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
}
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]

# Bring tracks to spines
foreach net {VSS pg bx} { spine b 1 $net }
spine t 1 vbn
foreach net {VSS tail aux n3 GATE sf bx} { spine b 2 $net }
foreach net {vbn enb} { spine t 2 $net }
foreach net {VSS tail d1 d2 GATE sf} { spine b 3 $net }
foreach net {VFB VREF n3} { spine t 3 $net }
foreach net {VIN d1 d2 GATE n3 pg bx} { spine b 4 $net }
spine t 4 EN

# Place capacitors over the rows
# The right column is turned half round so that its top plates leave on the right and the
# VOUT via3 strips of both columns face each other.
proc cap {name s angle x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_$name w $s l $s wmax 50 lmax 50
    set def [instance list celldef gen_$name]
    select cell gen_$name
    delete
    getcell $def $angle child 0 0 parent [u $x] [u $y]
    identify $name
}
cap C1 45 0 43.73 23.0
cap C2 31 0 36.73 63.0
cap C3A 31 180 85.59 16.0
cap C3B 31 180 85.59 49.0

# Stack top plate to spine
proc plate {x y xedge} {
    rect metal4 [expr {min($x, $xedge) - 0.3}] [expr {$y - 0.5}] [expr {max($x, $xedge) + 0.3}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.2}] [expr {$y}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.95}] [expr {$x + 0.35}] [expr {$y + 0.55}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$x + 0.2}] [expr {$y - 0.4}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 1.7}] [expr {$x + 0.3}] [expr {$y - 0.3}]
    via1 $x [expr {$y - 1.4}]
    return [expr {$y - 1.4}]
}
lappend ys(GATE) [plate $spinex(GATE) 28.0 21.0]
lappend ys(sf) [plate $spinex(sf) 63.0 21.0]
lappend ys(pg) [plate $spinex(pg) 16.0 101.0]
lappend ys(pg) [plate $spinex(pg) 49.0 101.0]

# Join bottom plates on VOUT
rect metal3 30.0 45.5 40.0 47.5
rect metal3 67.0 10.0 69.4 20.0
rect metal3 80.0 31.5 90.0 33.5
rect metal3 16.1 13.3 20.6 14.1
rect via2 16.3 13.5 16.7 13.9

# Draw tracks and spines
foreach key [array names xs] {
    lassign [split $key ,] ch r net
    set y $track($ch,$r,$net)
    set xlist [lsort -real $xs($key)]
    rect metal2 [expr {[lindex $xlist 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xlist end] + 0.2}] [expr {$y + 0.15}]
}
foreach net [array names spinex] {
    set ylist [lsort -real $ys($net)]
    set x $spinex($net)
    rect metal1 [expr {$x - 0.15}] [expr {[lindex $ylist 0] - 0.16}] [expr {$x + 0.15}] [expr {[lindex $ylist end] + 0.16}]
}

# Label ports in schematic order
set index 1
foreach net {VIN VSS EN enb VREF VFB GATE VOUT vbn aux} {
    if {$net eq "VOUT"} {
        rect metal2 16.1 13.3 16.9 14.1
        label VOUT c metal2
    } else {
        set x $spinex($net)
        set y [lindex [lsort -real $ys($net)] end]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal1
    }
    port make $index
    incr index
}

# Check DRC and save
select top cell
drc check
drc catchup
puts "drc: [drc listall count total]"
writeall force
quit -noprompt
