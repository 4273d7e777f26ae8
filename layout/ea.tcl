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

# Device sizes
# One line for each schematic device: type, width of one finger, length, fingers. Arrays
# (MB1, MB2, MB3, MB4, MN2) repeat one unit, and dummies borrow the size of their neighbours.
set sizes {
    M1   nfet_01v8_lvt  10   5    1
    M2   nfet_01v8_lvt  10   5    1
    M3   pfet_01v8_lvt  4    2    1
    M4   pfet_01v8_lvt  4    2    1
    M5A  pfet_01v8_lvt  4    2    1
    M5B  pfet_01v8_lvt  4    2    1
    M6A  pfet_01v8_lvt  4    2    1
    M6B  pfet_01v8_lvt  4    2    1
    M7A  nfet_01v8      1    2    1
    M7B  nfet_01v8      1    2    1
    M8   nfet_01v8_lvt  10   0.5  1
    M8B  nfet_01v8      1    2    1
    M9   nfet_01v8      0.8  2    1
    M10  nfet_01v8      2    2    1
    M11A nfet_01v8      4    2    1
    M11B nfet_01v8      4    2    1
    M12  pfet_01v8      0.42 8    1
    M13  nfet_01v8      0.5  0.5  1
    M14  pfet_01v8      0.5  0.5  1
    M15  pfet_01v8      0.5  0.5  1
    M16  nfet_01v8      10   0.5  1
    M17  nfet_01v8      1    2    1
    M18  nfet_01v8      0.5  0.5  1
    MB1  nfet_01v8      1.6  4    1
    MB2  pfet_01v8_lvt  4    2    1
    MB3  pfet_01v8_lvt  4    2    1
    MB4  nfet_01v8      1.6  4    1
    MB5  nfet_01v8      1    0.5  1
    MB6  nfet_01v8      1    0.5  16
    MB7  nfet_01v8      0.5  0.5  1
    MV1  nfet_01v8      1.6  4    1
    MV2  pfet_01v8_lvt  4    2    1
    MV3  pfet_01v8_lvt  4    2    1
    MN1  nfet_01v8      1    2    1
    MN2  nfet_01v8      1    2    1
    MV4  pfet_01v8_lvt  2    2    1
    MV5  nfet_01v8      2    4    1
    MV6  nfet_01v8      1    0.5  1
    MV7  nfet_01v8      1    0.5  2
    MV8  pfet_01v8      2    1    1
    MV9  pfet_01v8      2    1    3
    MW1  pfet_01v8      0.42 0.5  1
    MW2  nfet_01v8      1.6  4    1
    CW   nfet_01v8      8    8    1
    MI1  pfet_01v8      0.42 1    1
    MI2  nfet_01v8      0.42 1    1
    MI3  pfet_01v8      0.42 0.5  1
    MI4  nfet_01v8      0.42 0.5  1
    MW3  nfet_01v8      0.42 0.5  1
    MW4  nfet_01v8      6    0.5  2
    MW5  nfet_01v8      1    0.5  1
    MW6  nfet_01v8      0.42 0.5  1
    MW7  nfet_01v8      1    0.5  1
    MW8  nfet_01v8      6    0.5  1
    MH1  pfet_01v8      0.42 0.5  1
    MH2  nfet_01v8      1.6  4    1
    CH   nfet_01v8      4    4    1
    MH3  pfet_01v8      0.42 0.5  1
    MH4  nfet_01v8      1.6  4    1
    CH2  nfet_01v8      8    4    4
    MT1  nfet_01v8      0.42 0.5  1
    MT2  nfet_01v8      8    2    1
    MSA1 pfet_01v8_lvt  2.25 2    1
    MSA2 nfet_01v8      0.5  4    1
    MSA3 pfet_01v8      0.42 0.5  1
    MSA4 pfet_01v8      0.42 0.5  8
    MSA5 nfet_01v8      0.42 0.5  1
    MSA6 nfet_01v8      0.42 0.5  8
    MSA7 nfet_01v8      0.42 8    1
    MSL  nfet_01v8      6    1    2
    MSB1 pfet_01v8_lvt  1    4    1
    MSB2 nfet_01v8      0.42 4.5  1
    MSB3 nfet_01v8      0.42 0.5  1
    MSB4 nfet_01v8      0.42 0.5  32
    MSLB nfet_01v8      1    1    1
    MZ1  nfet_01v8      0.42 0.5  1
    MZ2  nfet_01v8      0.42 0.5  1
}

# Generate one cell for each distinct size
# Contact CH2's source and drain over a short stretch in the middle of each finger. All its
# diffusions are VSS, and full-width contacts beside its four long gates add about 3 fF to hb.
set cover(CH2) 10
foreach {device type w l nf} $sizes {
    set percent [expr {[info exists cover($device)] ? $cover($device) : 100}]
    set key "$type $w $l $nf $percent"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        set name gen_[llength [array names generated]]
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 botc 0 \
            diffcov $percent viasrc $percent viadrn $percent
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    set unit($device) [list $generated($key) $w $l $nf [string index $type 0] $percent]
}

# Describe groups
# Each member is {instance size drain gate source}. A member whose three nets are the rail
# is a dummy, one whose gate is its drain is a diode. Fingers alternate source and drain
# from the left. A group starts no further left than "at" and spaces diffusions by "space".
set groups {}
proc group {r name members args} {
    lappend ::groups [list $r $name $members {*}$args]
}

set rail(1) VSS
set rail(2) VSS
set rail(3) VSS
set rail(4) VIN

# Place the slew-boost output, tail mirror, window steering and the hb timer
group 1 tail {
    DT1 M11A VSS VSS VSS  M11A M11A tail aux VSS  M10 M10 aux aux VSS  M9 M9 tail vbn VSS
    M11B M11B tail aux VSS  DT2 M11A VSS VSS VSS
} at 4.3
group 1 slewa {
    MSA7 MSA7 za n3 VSS  MSA5 MSA5 za za VSS  MSA6 MSA6 tail za sl  MSL MSL sl vbn VSS  MZ1 MZ1 za w VSS
}
group 1 slewb {MZ2 MZ2 xb w VSS  MSB3 MSB3 xb xb VSS  MSB4 MSB4 tail xb slb  MSLB MSLB slb vbn VSS} at 53.5
group 1 boost {MT2 MT2 tb vbn VSS  MT1 MT1 tail hb tb}
group 1 steer {MH4 MH4 hb vbn VSS  MW3 MW3 pg w pw  MW4 MW4 pw vbn VSS  MW8 MW8 pw2 vbn VSS  MW6 MW6 pv w pw2} at 101.0
group 1 timer {CH2 CH2 VSS hb VSS}

# Place the n3 mirror, the other slew-boost output and the droop-boost mirrors
group 2 mirror {
    DM1 M7A VSS VSS VSS  MSA2 MSA2 ya n3 VSS  M7A M7A n3 n3 VSS  M8B M8B sv n3 VSS
    M17 M17 sf n3 VSS  M7B M7B n3 n3 VSS  MSB2 MSB2 xb n3 VSS  DM2 M7A VSS VSS VSS
} at 4.3
group 2 na {
    DN1 MN1 VSS VSS VSS  MN2_1 MN2 bx na VSS  MN2_2 MN2 bx na VSS  MN1 MN1 na na VSS
    MN2_3 MN2 bx na VSS  MN2_4 MN2 bx na VSS  MN2_5 MN2 bx na VSS  DN2 MN1 VSS VSS VSS
} at 68.0
group 2 clamp {MB7 MB7 bx enb VSS  MB5 MB5 bx bx VSS  MB6 MB6 GATE bx VSS  MW5 MW5 bx hd VSS} at 101.0
group 2 hold {MH2 MH2 hd vbn VSS  CH CH VSS hd VSS}
group 2 replica {MV5 MV5 bu vbn VSS  MV6 MV6 bu bu VSS  MV7 MV7 pu bu VSS  MW7 MW7 bu hd VSS}

# Place the input pair, followers, wake-up window and the bias units of the detector
group 3 pair {
    DI1 M1 VSS VSS VSS  M1A M1 d1 VFB tail  M2A M2 d2 VREF tail
    M2B M2 d2 VREF tail  M1B M1 d1 VFB tail  DI2 M1 VSS VSS VSS
} at 4.3
group 3 follow {M16 M16 GATE n3 sf  M18 M18 sf enb VSS  M13 M13 n3 enb VSS  M8 M8 GATE n3 sv} at 53.5
group 3 window {
    MI4 MI4 w wn VSS  MI2 MI2 wn tw VSS  MW2 MW2 tw vbn VSS  CW CW VSS tw VSS
} at 71.5
group 3 bias {
    DB1 MB1 VSS VSS VSS  MB4_1 MB4 bx vbn VSS  MB4_2 MB4 bx vbn VSS
    MB1A MB1 pg vbn VSS  MV1 MV1 pv vbn VSS  MB1B MB1 pg vbn VSS
    MB4_3 MB4 bx vbn VSS  MB4_4 MB4 bx vbn VSS  DB2 MB1 VSS VSS VSS
} at 101.0

# Place loads with the slew-boost copies of M3, the window inverters and the detector
group 4 slewp {MSA3 MSA3 ya ya VIN  MSA4 MSA4 za ya VIN} at 4.3
group 4 loads {
    MSA1 MSA1 ya d1 VIN  DL1 M3 VIN VIN VIN  M5A M5A GATE d1 VIN  M6A M6A n3 d2 VIN
    M3 M3 d1 d1 VIN  M4 M4 d2 d2 VIN  M6B M6B n3 d2 VIN  M5B M5B GATE d1 VIN
    DL2 M3 VIN VIN VIN  MSB1 MSB1 xb d1 VIN
}
group 4 enable {M14 M14 d1 EN VIN  M15 M15 d2 EN VIN  M12 M12 GATE EN VIN} at 53.5
group 4 windowp {MW1 MW1 tw EN VIN  MI1 MI1 wn tw VIN  MI3 MI3 w wn VIN  MH1 MH1 hd wn VIN  MH3 MH3 hb wn VIN} at 71.5
group 4 detector {
    DD1 MB3 VIN VIN VIN  MB3_1 MB3 bx pg VIN  MB3_2 MB3 bx pg VIN  MB2_1 MB2 pg pg VIN
    MV2 MV2 pv pv VIN  MB3_3 MB3 bx pg VIN  MV3 MV3 na pv VIN  MB2_2 MB2 pg pg VIN
    MB3_4 MB3 bx pg VIN  MB3_5 MB3 bx pg VIN  DD2 MB3 VIN VIN VIN
} space 0.9 at 103.5
group 4 rise {MV4 MV4 bu pv VIN  MV8 MV8 pu pu VIN  MV9 MV9 GATE pu VIN}

set matched {pair loads tail mirror bias detector na}
set rows {1 2 3 4}
set top_row 4

# Half width of a unit's diffusion
proc half {key} {
    lassign $::unit($key) def w l nf
    if {$nf == 1} { return [expr {$l / 2.0 + 0.29}] }
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

# Place the groups along their rows
# Every strip that leaves a device is recorded as {row side net x}: sources and drains go to
# tracks below the row (b), gates to tracks above it (t).
foreach r $rows { set cursor($r) 0.0; set wmax($r) 0 }
set strips {}
foreach entry $groups {
    lassign $entry r gname members
    set options [lrange $entry 3 end]
    set space [expr {[dict exists $options space] ? [dict get $options space] : 1.0}]
    if {[dict exists $options at]} { set cursor($r) [expr {max($cursor($r), [dict get $options at])}] }
    set x1 [expr {$cursor($r) + 0.17}]
    set xc [expr {$x1 + 0.5 + [half [lindex $members 1]]}]
    set previous {}
    foreach {name key d g s} $members {
        if {$previous ne {}} {
            set xc [expr {$xc + [half $previous] + [half $key] - 0.58 + $space}]
        }
        lassign $unit($key) def w l nf
        set inst($name) [list $key $xc $r $d $g $s $gname]
        set wmax($r) [expr {max($wmax($r), $w)}]
        if {$d eq $g && $g eq $s} {
            lappend strips [list $r b $s [expr {$xc - $nf / 2.0 * ($l + 0.29)}]]
        } elseif {$g eq $d} {
            lappend strips [list $r b $s [expr {$xc - 0.5 * ($l + 0.29)}]]
            lappend strips [list $r b $d [expr {$xc + 0.5 * ($l + 0.29)}]]
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strips [list $r b [expr {$k % 2 ? $d : $s}] [expr {$xc + ($k - $nf / 2.0) * ($l + 0.29)}]]
            }
            lappend strips [list $r t $g $xc]
        }
        set previous $key
    }
    set x2 [expr {$xc + [half $previous] + 0.5}]
    set gbox($gname) [list $r $x1 $x2]
    puts "ea: row $r $gname [format %.1f $x1] to [format %.1f $x2] um"
    foreach x [list [expr {$x1 - 0.085}] [expr {$x2 + 0.085}]] {
        lappend strips [list $r b $rail($r) $x]
    }
    set cursor($r) [expr {$x2 + 0.17 + 1.2}]
}

# Collect the tracks of each net
foreach strip $strips {
    lassign $strip r side net x
    lappend users($r,$side,$net) $x
    lappend netrows($net) $r
}

# Choose spines
# The supplies run on spines at the left edge. Every other net that needs more than one track,
# or reaches a plate, gets one metal1 spine in a gap between rings, as near its devices as
# the gaps allow, so small nodes stay local. A spine may cross a row only where no ring is.
set spinex(VSS) 1.0
set spinex(VIN) 1.7
set plated {GATE 3 sf 1 sv 1 pv 1 pg 3}
set prefer(GATE) 49.0
# Hold za at the left edge. MZ1 at the right end of slewa would pull it into the gap at 47 um,
# which GATE and the amplifier nodes need.
set prefer(za) 3.9
# Keep the detector node spines 1.1 um apart. They run side by side over three rows in the
# gap at 93 um, and the wider pitch there cuts their mutual coupling.
set spread {pg bx pv na hd}
set wide 1.1
foreach net [array names netrows] {
    if {$net in {VSS VIN}} { continue }
    set keys [array names users *,$net]
    if {[llength $keys] < 2 && ![dict exists $plated $net]} { continue }
    set low [tcl::mathfunc::min {*}$netrows($net)]
    set high [tcl::mathfunc::max {*}$netrows($net)]
    if {[dict exists $plated $net]} {
        set band [dict get $plated $net]
        if {$high < $band + 1} { set high [expr {$band + 1}] }
        if {$low > $band} { set low $band }
    }
    set xs {}
    foreach key $keys { lappend xs {*}$users($key) }
    set target [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    if {[info exists prefer($net)]} { set target $prefer($net) }
    lappend wanted [list [expr {$high - $low}] $net $low $high $target]
}
set placed {}
foreach want [lsort -decreasing -real -index 0 $wanted] {
    lassign $want span net low high target
    set blocked {}
    set margin [expr {[dict exists $plated $net] ? 0.62 : 0.38}]
    foreach gname [array names gbox] {
        lassign $gbox($gname) r x1 x2
        if {$r >= $low && $r <= $high} { lappend blocked [list [expr {$x1 - 0.17 - $margin}] [expr {$x2 + 0.17 + $margin}]] }
    }
    foreach spine $placed {
        lassign $spine x plow phigh
        set clear [expr {$net in $spread || [lindex $spine 3] in $spread ? $wide : 0.69}]
        if {$plow <= $high && $phigh >= $low} { lappend blocked [list [expr {$x - $clear}] [expr {$x + $clear}]] }
    }
    lappend blocked {-1e9 2.3}
    set best {}
    foreach candidate [list $target {*}[join $blocked]] {
        set free 1
        foreach interval $blocked {
            lassign $interval a b
            if {$candidate > $a + 1e-6 && $candidate < $b - 1e-6} { set free 0; break }
        }
        if {$free && ($best eq {} || abs($candidate - $target) < abs($best - $target))} { set best $candidate }
    }
    set spinex($net) [expr {round($best * 200) / 200.0}]
    lappend placed [list $spinex($net) $low $high $net]
    puts "ea: spine $net at [format %.2f $spinex($net)] um, rows $low to $high"
}

# Pack the tracks of each row side into levels
# Tracks whose extents do not overlap share a level. The rail takes the level nearest the devices.
foreach r $rows {
    foreach side {b t} {
        set spans {}
        foreach key [array names users $r,$side,*] {
            set net [lindex [split $key ,] 2]
            set xs $users($key)
            if {[info exists spinex($net)]} { lappend xs $spinex($net) }
            set extent($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            if {$net eq $rail($r)} { set level($key) 0; continue }
            lappend spans [list {*}$extent($key) $key]
        }
        set ends [expr {$side eq "b" ? {1e9} : {}}]
        foreach span [lsort -real -index 0 $spans] {
            lassign $span a b key
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + 1.0 > $a} { incr k }
            if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
            set level($key) $k
        }
        set levels($r,$side) [expr {max(1, [llength $ends])}]
    }
}

# Stack the rows
set pitch 0.5
set y 0.0
foreach r $rows {
    set ring(y1,$r) [expr {$y + 0.17}]
    set base($r) [expr {$ring(y1,$r) + 0.8 + 1.3 + $pitch * ($levels($r,b) - 1)}]
    set ring(y2,$r) [expr {$base($r) + $wmax($r) + 1.6 + $pitch * ($levels($r,t) - 1) + 0.8}]
    set y [expr {$ring(y2,$r) + 0.17 + 1.5}]
    # Leave room for the n-well edge below the p-channel row
    if {$r == $top_row - 1} { set y [expr {$y + 0.6}] }
}
foreach key [array names level] {
    lassign [split $key ,] r side net
    if {$side eq "b"} {
        set track($key) [expr {$base($r) - 1.3 - $pitch * $level($key)}]
    } else {
        set track($key) [expr {$base($r) + $wmax($r) + 1.6 + $pitch * $level($key)}]
    }
}
puts "ea: [llength $rows] rows, [format %.1f [expr {$ring(y2,$top_row) + 0.17}]] um tall"

# Place a device by its channel centre in its row
proc place {name} {
    lassign $::inst($name) key xc r
    lassign $::unit($key) def w l nf kind percent
    set yb $::base($r)
    # The generator centres a cell on its poly, so the channel sits 31 (n) or 36 (p)
    # internal units below the cell origin.
    set off [expr {$kind eq "p" ? 36 : 31}]
    getcell $def child 0 0 parent [u $xc] [expr {[u $yb] + [u [expr {$w / 2.0}]] + $off}]
    identify $name
    set gtop [expr {$kind eq "p" ? 0.435 : 0.39}]
    set ::dev($name) [list $xc $yb $w $l $nf $r [expr {$yb + $w + $gtop}] $percent]
}

# Drop a source or drain strip to its track below the row
proc sd {name k net} {
    lassign $::dev($name) xc yb w l nf r gtop percent
    set x [expr {$xc + ($k - $nf / 2.0) * ($l + 0.29)}]
    set y $::track($r,b,$net)
    set top [expr {$percent < 100 ? $yb + $w / 2.0 + 0.2 : $yb + min(0.2, $w / 2.0)}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $top
    via1 $x $y
}

# Strap the fingers' gate contacts and raise the gate to its track above the row
proc gate {name net} {
    lassign $::dev($name) xc yb w l nf r gtop
    if {$nf > 1} {
        set edge [expr {($nf - 1) * ($l + 0.29) / 2.0 + $l / 2.0 - 0.02}]
        rect metal1 [expr {$xc - $edge}] [expr {$gtop - 0.23}] [expr {$xc + $edge}] $gtop
    }
    set y $::track($r,t,$net)
    rect metal1 [expr {$xc - 0.15}] [expr {$gtop - 0.2}] [expr {$xc + 0.15}] [expr {$y + 0.16}]
    via1 $xc $y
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
    set y $::track($r,b,$::rail($r))
    foreach x [list [expr {$x1 - 0.085}] [expr {$x2 + 0.085}]] {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        via1 $x $y
    }
    lappend ::rings($r) [list $a $b $c $d]
}

# Draw the groups
foreach entry $groups {
    lassign $entry r gname members
    foreach {name key d g s} $members {
        place $name
        set nf [lindex $unit($key) 3]
        if {$d eq $g && $g eq $s} {
            dummy $name
            sd $name 0 $s
        } elseif {$g eq $d} {
            diode $name
            sd $name 0 $s
            sd $name 1 $d
        } else {
            for {set k 0} {$k <= $nf} {incr k} { sd $name $k [expr {$k % 2 ? $d : $s}] }
            gate $name $g
        }
    }
    lassign $gbox($gname) r x1 x2
    ring $r $x1 $x2
}

# Cover the p-channel groups with n-well
# Groups closer than 2.5 um share one well. The long well gaps keep the VIN to substrate
# capacitance down.
set wells {}
foreach box [lsort -real -index 0 $rings($top_row)] {
    lassign $box a b c d
    if {[llength $wells] && $a - [lindex $wells end 2] < 2.5} {
        lset wells end 2 $c
    } else {
        lappend wells [list $a $b $c $d]
    }
}
foreach well $wells {
    lassign $well a b c d
    rect nwell [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
}

# Draw tracks and land them on their spines
foreach key [array names track] {
    lassign [split $key ,] r side net
    lassign $extent($key) a b
    set y $track($key)
    rect metal2 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
    if {[info exists spinex($net)]} {
        via1 $spinex($net) $y
        lappend ys($net) $y
    }
}

# Place capacitors
# Plates turned half round have their bottom-plate via3 strip on the left and their top plate
# tied from the right. A tie stack stands 1.7 um beside its plate, because capm must keep
# 1.34 um from metal3 of another net, so a seam holding a stack is 3.4 um wide.
proc cap {name size angle x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_$name w $size l $size wmax 50 lmax 50
    set def [instance list celldef gen_$name]
    select cell gen_$name
    delete
    getcell $def $angle child 0 0 parent [u [expr {$x + $size / 2.0 + 0.93}]] [u [expr {$y + $size / 2.0 + 0.2}]]
    identify $name
    set ::plate($name) [list $x $y [expr {$x + $size + 1.86}] [expr {$y + $size + 0.4}]]
    set shift [expr {$angle == 180 ? 1.66 : 0.2}]
    set ::capm($name) [list [expr {$x + $shift}] [expr {$y + 0.2}] [expr {$x + $shift + $size}] [expr {$y + 0.2 + $size}]]
}
puts "ea: capacitors"
set low 0.0
set high [expr {$low + 31.4 + 2.0}]
cap C2 31 180 3.0 $low
cap C4 22 180 [expr {[lindex $plate(C2) 2] + 3.4}] $low
cap C3B 31 0 [expr {[lindex $plate(C4) 2] + 3.4}] $low
cap CV 31 0 [expr {[lindex $plate(C3B) 2] + 3.4}] $low
cap C1 45 180 3.0 $high
cap C3A 31 180 [expr {[lindex $plate(C1) 2] + 3.4}] $high

# Check that each matched group lies wholly under one plate or under none
foreach gname $matched {
    set covers {}
    set partial 0
    foreach pname [array names capm] {
        lassign $capm($pname) px1 py1 px2 py2
        set inside 0
        set outside 0
        foreach {name key d g s} [lindex [lsearch -inline -index 1 $groups $gname] 2] {
            lassign $dev($name) xc yb w
            set hx [half $key]
            set ux1 [expr {$xc - $hx}]; set ux2 [expr {$xc + $hx}]
            if {$ux1 >= $px1 && $ux2 <= $px2 && $yb >= $py1 && $yb + $w <= $py2} {
                incr inside
            } elseif {$ux2 <= $px1 || $ux1 >= $px2 || $yb + $w <= $py1 || $yb >= $py2} {
                incr outside
            } else {
                set partial 1
            }
        }
        if {$inside > 0 && $outside > 0} { set partial 1 }
        if {$inside > 0} { lappend covers $pname }
    }
    if {$partial || [llength $covers] > 1} { error "ea: group $gname is partly under a plate ($covers)" }
    puts "ea: group $gname under [expr {[llength $covers] ? $covers : {no plate}}]"
}

# Band of free metal2 between a row and the row above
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
    rect metal2 [expr {min($end, $x) - 0.2}] [expr {$y - 0.2}] [expr {max($end, $x) + 0.2}] [expr {$y + 0.2}]
    cuts via1 $end $y
    lappend ::ys($net) $y
}

# Tie each top plate to its net through a metal4 tab, a stack and a strap in a band
# A plate turned half round is tied from its right edge, the others from the left.
foreach {pname net edge} {C2 sf lo C4 sv hi CV pv lo C1 GATE lo C3A pg lo} {
    lassign [band [dict get $plated $net]] lo hi
    set y [expr {$edge eq "lo" ? $lo + 0.5 : $hi - 0.5}]
    lassign $plate($pname) px1 py1 px2 py2
    lassign $capm($pname) cx1 cy1 cx2 cy2
    if {$cx1 - $px1 > 1.0} {
        set x [expr {$px2 + 1.7}]
        rect metal4 [expr {$cx2 - 1.0}] [expr {$y - 0.44}] [expr {$x + 0.44}] [expr {$y + 0.44}]
    } else {
        set x [expr {$px1 - 1.7}]
        rect metal4 [expr {$x - 0.44}] [expr {$y - 0.44}] [expr {$cx1 + 1.0}] [expr {$y + 0.44}]
    }
    stack $x $y
    strap $net $x $y
}

# Bridge the C3 top plates across the seam between the plate rows
rect metal4 72.0 [expr {[lindex $capm(C3B) 3] - 1.0}] 76.0 [expr {[lindex $capm(C3A) 1] + 1.0}]

# Join the bottom plates on VOUT
rect metal3 20.0 [lindex $plate(C2) 3] 30.0 [lindex $plate(C1) 1]
rect metal3 79.0 [lindex $plate(C3B) 3] 83.0 [lindex $plate(C3A) 1]
rect metal3 [expr {[lindex $plate(C1) 2] - 0.5}] [expr {$high + 3.0}] [expr {[lindex $plate(C3A) 0] + 0.5}] [expr {$high + 11.0}]

# Tie the C4 bottom plate to VIN and the CV bottom plate to VSS below the cell
foreach {pname net y} {C4 VIN -2.2 CV VSS -1.1} {
    set x [expr {[lindex $plate($pname) 0] + 5.0}]
    rect metal3 [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {[lindex $plate($pname) 1] + 0.5}]
    cuts via2 $x $y
    strap $net $x $y
}

# Draw spines
foreach net [array names spinex] {
    if {![info exists ys($net)]} { continue }
    set ylist [lsort -real $ys($net)]
    set x $spinex($net)
    rect metal1 [expr {$x - 0.15}] [expr {[lindex $ylist 0] - 0.16}] [expr {$x + 0.15}] [expr {[lindex $ylist end] + 0.16}]
}

# Label ports in schematic order
# A port with a spine is labelled at its top, one on a single track at the track's left end.
set index 1
foreach net {VIN VSS EN enb VREF VFB GATE VOUT vbn aux} {
    if {$net eq "VOUT"} {
        rect metal3 24.0 [lindex $plate(C2) 3] 26.0 [lindex $plate(C1) 1]
        label VOUT c metal3
    } elseif {[info exists ys($net)]} {
        set x $spinex($net)
        set y [lindex [lsort -real $ys($net)] end]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal1
    } else {
        set key [lindex [array names track *,$net] 0]
        set x [lindex $extent($key) 0]
        rect metal2 [expr {$x - 0.15}] [expr {$track($key) - 0.15}] [expr {$x + 0.15}] [expr {$track($key) + 0.15}]
        label $net c metal2
    }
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
