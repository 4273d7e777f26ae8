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

# Draw a 2 x 2 cut array of one via level with its metal pads
proc cuts {via x y} {
    lassign [dict get {via1 {0.31 metal1 metal2} via2 {0.36 metal2 metal3} via3 {0.38 metal3 metal4}} $via] half lower upper
    set pad [expr {$half + 0.06}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate one cell per device size
proc unit {key type w l {nf 1}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type gen_$key w $w l $l nf $nf guard 0 botc 0
    set def [instance list celldef gen_$key]
    select cell gen_$key
    delete
    set ::unit($key) [list $def $w $l $nf [string index $type 0]]
}

unit nin    nfet_01v8_lvt 10   5
unit l1005  nfet_01v8_lvt 10   0.5
unit l105   nfet_01v8_lvt 1    0.5
unit n12    nfet_01v8     1    2
unit n42    nfet_01v8     4    2
unit n22    nfet_01v8     2    2
unit n0812  nfet_01v8     0.8  2
unit n164   nfet_01v8     1.6  4
unit n24    nfet_01v8     2    4
unit n054   nfet_01v8     0.5  4
unit n04245 nfet_01v8     0.42 4.5
unit n0428  nfet_01v8     0.42 8
unit n1005  nfet_01v8     10   0.5
unit n605x2 nfet_01v8     6    0.5 2
unit n0605  nfet_01v8     6    0.5
unit n61x2  nfet_01v8     6    1   2
unit n88    nfet_01v8     8    8
unit n0505  nfet_01v8     0.5  0.5
unit n105   nfet_01v8     1    0.5
unit n105x2 nfet_01v8     1    0.5 2
unit n105x16 nfet_01v8    1    0.5 16
unit n04205 nfet_01v8     0.42 0.5
unit n04205x8 nfet_01v8   0.42 0.5 8
unit n04205x32 nfet_01v8  0.42 0.5 32
unit n0421  nfet_01v8     0.42 1
unit n11    nfet_01v8     1    1
unit pload  pfet_01v8_lvt 4    2
unit p2252  pfet_01v8_lvt 2.25 2
unit p14    pfet_01v8_lvt 1    4
unit p22    pfet_01v8_lvt 2    2
unit p105   pfet_01v8     1    0.5
unit p0505  pfet_01v8     0.5  0.5
unit p04205 pfet_01v8     0.42 0.5
unit p04205x8 pfet_01v8   0.42 0.5 8
unit p0421  pfet_01v8     0.42 1
unit p21    pfet_01v8     2    1
unit p21x3  pfet_01v8     2    1   3

# Describe groups
# Each member is {name unit drain gate source}. A member whose three nets are the rail is a
# dummy, one whose gate is its drain is a diode. Fingers of a multi-finger unit alternate
# source and drain from the left. A group may start no further left than "at" and may set
# the gap between diffusions with "space".
set groups {}
proc group {r members args} {
    lappend ::groups [list $r $members {*}$args]
}

set rail(1) VSS
set rail(2) VSS
set rail(3) VSS
set rail(4) VSS
set rail(5) VIN

# Place MB1, MB4 and MV1 as nine equal units
# MB4 is four MB1-sized units in parallel, two each side of MB1, MV1 and MB1.
group 1 {
    DB1 n164 VSS VSS VSS  MB4_1 n164 bx vbn VSS  MB4_2 n164 bx vbn VSS
    MB1A n164 pg vbn VSS  MV1 n164 pv vbn VSS  MB1B n164 pg vbn VSS
    MB4_3 n164 bx vbn VSS  MB4_4 n164 bx vbn VSS  DB2 n164 VSS VSS VSS
}
group 1 {MW2 n164 tw vbn VSS  MV5 n24 bu vbn VSS}
group 1 {MI2 n0421 wn tw VSS  MI4 n04205 w wn VSS  MW3 n04205 pg w pw  MW6 n04205 pv w pw2}
group 1 {MW5 l105 bx tw VSS  MW7 l105 bu tw VSS}

# Place clamps, droop-boost output, rise path and slew-boost output
# MB6, MV7, MSA6 and MSB4 are fingers of one device each, which keeps the clamps and the
# droop-boost output short enough to sit under C2. The leaks MSA7 and MSB5 are listed with
# source and drain swapped, so that their za and xb side faces the drain of the diode beside them.
group 2 {
    M13 n0505 n3 enb VSS  M18 n0505 sf enb VSS  MB7 n0505 bx enb VSS
    MB5 n105 bx bx VSS  MB6 n105x16 GATE bx VSS
}
group 2 {MV6 n105 bu bu VSS  MV7 n105x2 pu bu VSS}
group 2 {
    MSA6 n04205x8 tail za sl  MSA5 n04205 za za VSS  MSA7 n0428 VSS vbn za
    MSB3 n04205 xb xb VSS  MSB5 n0428 VSS vbn xb  MSB4 n04205x32 tail xb slb  MSLB n11 slb vbn VSS
}

# Keep za and xb off the tracks below row 2
# Their diodes reach the track above through the gate, and each leak drain is joined to the
# diode drain by metal1 under the row. This saves a second metal2 run to the spine on two
# slow nodes.
set joined(2,za) 1
set joined(2,xb) 1

# Place tail mirror, n3 mirror with its slew-boost copies, and the MN mirror
# The MN mirror starts just inside the left edge of CV.
group 3 {
    DT1 n42 VSS VSS VSS  M11A n42 tail aux VSS  M10 n22 aux aux VSS  M9 n0812 tail vbn VSS
    M11B n42 tail aux VSS  DT2 n42 VSS VSS VSS
}
group 3 {
    DM1 n12 VSS VSS VSS  MSA2 n054 ya n3 VSS  M7A n12 n3 n3 VSS  M8B n12 sv n3 VSS
    M17 n12 sf n3 VSS  M7B n12 n3 n3 VSS  MSB2 n04245 xb n3 VSS  DM2 n12 VSS VSS VSS
} at 56.5
group 3 {
    DN1 n12 VSS VSS VSS  MN2_1 n12 bx na VSS  MN2_2 n12 bx na VSS  MN1 n12 na na VSS
    MN2_3 n12 bx na VSS  MN2_4 n12 bx na VSS  MN2_5 n12 bx na VSS  DN2 n12 VSS VSS VSS
} at 92.1

# Place input pair ABBA, followers and the wide window and slew-limit devices
# MW4 and MSL are two fingers of 6 um, so that row 4 is no taller than the pair.
group 4 {
    DI1 nin VSS VSS VSS  M1A nin d1 VFB tail  M2A nin d2 VREF tail
    M2B nin d2 VREF tail  M1B nin d1 VFB tail  DI2 nin VSS VSS VSS
}
group 4 {M16 n1005 GATE n3 sf}
group 4 {M8 l1005 GATE n3 sv} at 65.6
group 4 {MW4 n605x2 pw vbn VSS  MW8 n0605 pw2 vbn VSS  MSL n61x2 sl vbn VSS  CW n88 VSS tw VSS}

# Place loads with the slew-boost copies of M3, and the detector with its replica
# The detector starts right of C1, so that no plate covers any of it.
group 5 {
    MSA1 p2252 ya d1 VIN  DL1 pload VIN VIN VIN  M5A pload GATE d1 VIN  M6A pload n3 d2 VIN
    M3 pload d1 d1 VIN  M4 pload d2 d2 VIN  M6B pload n3 d2 VIN  M5B pload GATE d1 VIN
    DL2 pload VIN VIN VIN  MSB1 p14 xb d1 VIN
}
group 5 {
    DD1 pload VIN VIN VIN  MB3_1 pload bx pg VIN  MB3_2 pload bx pg VIN  MB2_1 pload pg pg VIN
    MV2 pload pv pv VIN  MB3_3 pload bx pg VIN  MV3 pload na pv VIN  MB2_2 pload pg pg VIN
    MB3_4 pload bx pg VIN  MB3_5 pload bx pg VIN  DD2 pload VIN VIN VIN
} space 0.9 at 62.3
group 5 {MV4 p22 bu pv VIN}
group 5 {
    M12 p105 GATE EN VIN  M14 p0505 d1 EN VIN  M15 p0505 d2 EN VIN  MW1 p04205 tw EN VIN
    MI1 p0421 wn tw VIN  MI3 p04205 w wn VIN  MSA3 p04205 ya ya VIN  MSA4 p04205x8 za ya VIN
    MV8 p21 pu pu VIN  MV9 p21x3 GATE pu VIN
}

# Half width of a unit's diffusion
proc half {key} {
    lassign $::unit($key) def w l nf
    if {$nf == 1} { return [expr {$l / 2.0 + 0.29}] }
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

# Collect the nets of each row
# Sources and drains drop to metal2 tracks below the row, the rail nearest, and gates rise
# to tracks above it.
foreach r {1 2 3 4 5} {
    set bottom($r) [list $rail($r)]
    set top($r) {}
    set wmax($r) 0
}
foreach entry $groups {
    set r [lindex $entry 0]
    foreach {name key d g s} [lindex $entry 1] {
        foreach net [list $s $d] {
            if {$net ni $bottom($r) && ![info exists joined($r,$net)]} { lappend bottom($r) $net }
        }
        if {($g ne $d || [info exists joined($r,$g)]) && $g ni $top($r)} { lappend top($r) $g }
        set wmax($r) [expr {max($wmax($r), [lindex $unit($key) 1])}]
    }
}

# Stack the rows
# Each ring encloses its row's tracks, so no wire crosses a ring's metal1 strap.
set pitch 0.5
set y 0.0
foreach r {1 2 3 4 5} {
    set nb [llength $bottom($r)]
    set nt [llength $top($r)]
    set ring(y1,$r) [expr {$y + 0.17}]
    set yb [expr {$ring(y1,$r) + 0.8 + 1.3 + $pitch * ($nb - 1)}]
    set base($r) $yb
    set k 0
    foreach net $bottom($r) {
        set track(b,$r,$net) [expr {$yb - 1.3 - $pitch * $k}]
        incr k
    }
    set k 0
    foreach net $top($r) {
        set track(t,$r,$net) [expr {$yb + $wmax($r) + 1.6 + $pitch * $k}]
        incr k
    }
    set ring(y2,$r) [expr {$yb + $wmax($r) + 1.6 + $pitch * ($nt - 1) + 0.8}]
    set y [expr {$ring(y2,$r) + 0.17 + 1.5}]
    # Leave room for the n-well edge below the p-channel row
    if {$r == 4} { set y [expr {$y + 0.6}] }
    # Give back below row 2 the two tracks that za and xb no longer take. The 31 um plates
    # hang from the seam above row 3, so a shorter row 2 brings capm onto the via2 of the
    # bottom-plate ties below it.
    if {$r == 1} { set y [expr {$y + $pitch * [array size joined]}] }
}
puts "ea: five rows, [format %.1f [expr {$ring(y2,5) + 0.17}]] um tall"

# Assign spine columns
# Every net that leaves its track runs up a metal1 spine left of the rows. Nets tied to a
# plate sit one column apart, so that their via1 arrays clear each other.
set ports {VIN VSS EN enb VREF VFB GATE VOUT vbn aux}
set k 0
foreach net {VSS GATE VIN sf n3 pg tail sv d1 pv d2 bx vbn aux enb EN VFB VREF na bu pu tw wn w pw pw2 ya za xb sl} {
    set spinex($net) [expr {1.0 + 0.7 * $k}]
    incr k
}
set left [expr {1.0 + 0.7 * $k + 1.5}]
foreach r {1 2 3 4 5} { set cursor($r) $left }

# Place a device by its channel centre in its row
proc place {name key xc r} {
    lassign $::unit($key) def w l nf kind
    set yb $::base($r)
    # The generator centres a cell on its poly, so the channel sits 31 (n) or 36 (p)
    # internal units below the cell origin.
    set off [expr {$kind eq "p" ? 36 : 31}]
    getcell $def child 0 0 parent [u $xc] [expr {[u $yb] + [u [expr {$w / 2.0}]] + $off}]
    identify $name
    set gtop [expr {$kind eq "p" ? 0.435 : 0.39}]
    set ::dev($name) [list $xc $yb $w $l $nf $r [expr {$yb + $w + $gtop}]]
}

# Drop a source or drain strip to its track below the row, or to a joint under the row
proc sd {name k net} {
    lassign $::dev($name) xc yb w l nf r
    set x [expr {$xc + ($k - $nf / 2.0) * ($l + 0.29)}]
    if {[info exists ::joined($r,$net)]} {
        set y [expr {$yb - 0.6}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$yb + min(0.2, $w / 2.0)}]
        lappend ::joint($r,$net) $x
        return
    }
    set y $::track(b,$r,$net)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$yb + min(0.2, $w / 2.0)}]
    via1 $x $y
    lappend ::xs(b,$r,$net) $x
}

# Strap the fingers' gate contacts and raise the gate to its track above the row
proc gate {name net} {
    lassign $::dev($name) xc yb w l nf r gtop
    if {$nf > 1} {
        set edge [expr {($nf - 1) * ($l + 0.29) / 2.0 + $l / 2.0 - 0.02}]
        rect metal1 [expr {$xc - $edge}] [expr {$gtop - 0.23}] [expr {$xc + $edge}] $gtop
    }
    set y $::track(t,$r,$net)
    rect metal1 [expr {$xc - 0.15}] [expr {$gtop - 0.2}] [expr {$xc + 0.15}] [expr {$y + 0.16}]
    via1 $xc $y
    lappend ::xs(t,$r,$net) $xc
}

# Tie gate to drain
proc diode {name} {
    lassign $::dev($name) xc yb w l nf r gtop
    set bottom [expr {$yb + ($w < 0.6 ? 0.2 : $w - 0.2)}]
    rect metal1 [expr {$xc + $l / 2.0 - 0.2}] $bottom [expr {$xc + $l / 2.0 + 0.26}] $gtop
}

# Short a dummy's gate, source and drain
proc dummy {name} {
    lassign $::dev($name) xc yb w l nf r gtop
    rect metal1 [expr {$xc - $l / 2.0 - 0.26}] [expr {$yb + $w - 0.2}] [expr {$xc + $l / 2.0 + 0.26}] $gtop
}

# Ring a group with taps, contacts on every side, a metal1 strap and two ties to the rail
proc ring {r x1 x2} {
    set y1 $::ring(y1,$r)
    set y2 $::ring(y2,$r)
    set a [expr {$x1 - 0.17}]; set b [expr {$y1 - 0.17}]
    set c [expr {$x2 + 0.17}]; set d [expr {$y2 + 0.17}]
    if {$::rail($r) eq "VIN"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    foreach {sx1 sy1 sx2 sy2 along} [list $a $b $c $y1 x $a $y2 $c $d x $a $y1 $x1 $y2 y $x2 $y1 $c $y2 y] {
        rect $diff $sx1 $sy1 $sx2 $sy2
        rect locali $sx1 $sy1 $sx2 $sy2
        if {$along eq "x"} {
            rect $cont [expr {$x1 + 0.3}] $sy1 [expr {$x2 - 0.3}] $sy2
            rect viali [expr {$x1 + 0.3}] $sy1 [expr {$x2 - 0.3}] $sy2
        } else {
            rect $cont $sx1 [expr {$y1 + 0.3}] $sx2 [expr {$y2 - 0.3}]
            rect viali $sx1 [expr {$y1 + 0.3}] $sx2 [expr {$y2 - 0.3}]
        }
        rect metal1 [expr {$sx1 - 0.03}] [expr {$sy1 - 0.03}] [expr {$sx2 + 0.03}] [expr {$sy2 + 0.03}]
    }
    set y $::track(b,$r,$::rail($r))
    foreach x [list [expr {$x1 - 0.085}] [expr {$x2 + 0.085}]] {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        via1 $x $y
        lappend ::xs(b,$r,$::rail($r)) $x
    }
    lappend ::rings($r) [list $a $b $c $d]
}

# Draw each group at its row's cursor
foreach entry $groups {
    lassign $entry r members
    set options [lrange $entry 2 end]
    set space [expr {[dict exists $options space] ? [dict get $options space] : 1.0}]
    if {[dict exists $options at]} { set cursor($r) [expr {max($cursor($r), [dict get $options at])}] }
    set x1 [expr {$cursor($r) + 0.17}]
    set xc [expr {$x1 + 0.5 + [half [lindex $members 1]]}]
    set previous {}
    foreach {name key d g s} $members {
        if {$previous ne {}} {
            set xc [expr {$xc + [half $previous] + [half $key] - 0.58 + $space}]
        }
        place $name $key $xc $r
        set nf [lindex $unit($key) 3]
        if {$d eq $g && $g eq $s} {
            dummy $name
            sd $name 0 $s
        } elseif {$g eq $d} {
            diode $name
            sd $name 0 $s
            sd $name 1 $d
            if {[info exists joined($r,$d)]} { gate $name $g }
        } else {
            for {set k 0} {$k <= $nf} {incr k} { sd $name $k [expr {$k % 2 ? $d : $s}] }
            gate $name $g
        }
        set previous $key
    }
    set x2 [expr {$xc + [half $previous] + 0.5}]
    ring $r $x1 $x2
    puts "ea: row $r, [lindex $members 0] to $name from [format %.2f $x1] to [format %.2f $x2] um"
    set cursor($r) [expr {$x2 + 0.17 + 1.0}]
}

# Join the strips kept off the tracks
# Only adjacent strips may share a joint, because the metal1 would short any strip between them.
foreach key [array names joint] {
    lassign [split $key ,] r net
    set xlist [lsort -real $joint($key)]
    set y [expr {$base($r) - 0.6}]
    rect metal1 [expr {[lindex $xlist 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xlist end] + 0.15}] [expr {$y + 0.15}]
}

# Cover the p-channel row with n-well
set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
foreach box $rings(5) {
    lassign $box a b c d
    set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
    set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
}
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]

# Bring tracks to spines
foreach key [array names track] {
    lassign [split $key ,] ch r net
    if {![info exists spinex($net)]} { continue }
    set x $spinex($net)
    via1 $x $track($key)
    lappend xs($key) $x
    lappend ys($net) $track($key)
}

# Place capacitors over the rows
# C2 and CV cover rows 2 and 3, the upper row starts one seam above them and stops below the
# devices of row 5, and only C1 reaches them. Every matched group lies under exactly one
# plate or under none. A via stack stands 1.7 um left of its plate and the C3 seam is 3.4 um
# wide, because capm must keep 1.34 um from metal3 of another net.
proc cap {name size angle x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_$name w $size l $size wmax 50 lmax 50
    set def [instance list celldef gen_$name]
    select cell gen_$name
    delete
    getcell $def $angle child 0 0 parent [u [expr {$x + $size / 2.0 + 0.93}]] [u [expr {$y + $size / 2.0 + 0.2}]]
    identify $name
    set ::plate($name) [list $x $y [expr {$x + $size + 1.86}] [expr {$y + $size + 0.4}]]
}
puts "ea: capacitors"
set low [expr {($ring(y2,3) + $ring(y1,4)) / 2.0}]
set high [expr {$low + 2.0}]
cap C2 31 0 21.0 [expr {$low - 31.4}]
# C4 at 22 um is narrower than the n3 mirror, so it sits below the mirror over the slew-boost
# output only. It is centred on the mirror's axis so that its edge lies alike for each pair,
# and it hangs 0.2 um above its own VIN tie via2 (capm.8) to keep 1.2 um from the mirror.
set axis [expr {([lindex $dev(M8B) 0] + [lindex $dev(M17) 0]) / 2.0}]
cap C4 22 0 [expr {$axis - 11.2}] [expr {$ring(y2,1) + 0.4}]
cap CV 31 0 91.92 [expr {$low - 31.4}]
cap C1 45 0 15.0 $high
cap C3A 31 180 63.86 $high
cap C3B 31 0 100.12 $high

# Free metal2 between the tracks of a row and the row above
proc band {r} {
    list [expr {$::ring(y2,$r) - 0.51}] [expr {$::ring(y1,[expr {$r + 1}]) + 0.51}]
}

# Stack via3 and via2 arrays at a plate connection
proc stack {x y} {
    cuts via3 $x $y
    cuts via2 $x $y
}

# Run a metal2 strap from a stack to its spine and land on it with a via1 array
proc strap {net x y} {
    set end $::spinex($net)
    rect metal2 [expr {$end - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cuts via1 $end $y
    lappend ::ys($net) $y
}

# Tie C1 to GATE and C2 to sf at their spines, left of the plates
lassign [band 4] lo hi
set y [expr {$hi - 0.42}]
rect metal4 [expr {$spinex(GATE) - 0.5}] [expr {$y - 0.5}] [expr {[lindex $plate(C1) 0] + 1.0}] [expr {$y + 0.5}]
stack $spinex(GATE) $y
strap GATE $spinex(GATE) $y
lassign [band 2] lo hi
set y [expr {$hi - 0.42}]
rect metal4 [expr {$spinex(sf) - 0.5}] [expr {$y - 0.5}] [expr {[lindex $plate(C2) 0] + 1.0}] [expr {$y + 0.5}]
stack $spinex(sf) $y
strap sf $spinex(sf) $y

# Bridge the C3 top plates across their seam and tie them to pg
lassign [band 4] lo hi
set y [expr {$lo + 0.42}]
set x [expr {[lindex $plate(C3A) 2] + 1.7}]
rect metal4 [expr {$x - 2.7}] [expr {$y - 0.5}] [expr {$x + 2.7}] [expr {$y + 0.5}]
stack $x $y
strap pg $x $y

# Tie C4 to sv and CV to pv from the seams on their left
# The pv strap passes below the sv stack.
lassign [band 2] lo hi
foreach {name net y} [list C4 sv [expr {$lo + 1.25}] CV pv [expr {$lo + 0.42}]] {
    set x [expr {[lindex $plate($name) 0] - 1.7}]
    rect metal4 [expr {$x - 0.44}] [expr {$y - 0.44}] [expr {$x + 2.7}] [expr {$y + 0.44}]
    stack $x $y
    strap $net $x $y
}

# Tie the C4 bottom plate to VIN and the CV bottom plate to VSS below the plates
# The VSS strap rises to the top of the band to pass over the VIN stack.
lassign [band 1] lo hi
set y [expr {$lo + 0.54}]
foreach {name net rise} {C4 VIN 0 CV VSS 1} {
    set x [expr {[lindex $plate($name) 0] + 5.0}]
    rect metal3 [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {[lindex $plate($name) 1] + 0.5}]
    cuts via2 $x $y
    if {$rise} {
        set upper [expr {$hi - 0.2}]
        rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $upper
        strap $net $x $upper
    } else {
        strap $net $x $y
    }
}

# Join the bottom plates on VOUT
rect metal3 30.0 [expr {$low - 0.5}] 40.0 [expr {$high + 0.5}]
foreach {from to} {C1 C3A C3A C3B} {
    rect metal3 [expr {[lindex $plate($from) 2] - 0.5}] [expr {$high + 3.0}] [expr {[lindex $plate($to) 0] + 0.5}] [expr {$high + 13.0}]
}

# Draw tracks and spines
foreach key [array names xs] {
    set y $track($key)
    set xlist [lsort -real $xs($key)]
    rect metal2 [expr {[lindex $xlist 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xlist end] + 0.2}] [expr {$y + 0.15}]
}
foreach net [array names spinex] {
    if {![info exists ys($net)]} { continue }
    set ylist [lsort -real $ys($net)]
    set x $spinex($net)
    rect metal1 [expr {$x - 0.15}] [expr {[lindex $ylist 0] - 0.16}] [expr {$x + 0.15}] [expr {[lindex $ylist end] + 0.16}]
}

# Label ports in schematic order
set index 1
foreach net $ports {
    if {$net eq "VOUT"} {
        rect metal3 34.0 $low 36.0 $high
        label VOUT c metal3
        port make $index
        incr index
        continue
    }
    set x $spinex($net)
    set y [lindex [lsort -real $ys($net)] end]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c metal1
    port make $index
    incr index
}

# Check DRC and save
select top cell
lassign [box values] x1 y1 x2 y2
puts "ea: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
drc check
drc catchup
puts "ea: drc errors [drc listall count total]"
writeall force
quit -noprompt
