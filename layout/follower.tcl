# Output follower layout

snap internal
load follower

# Convert microns to internal units (5 nm)
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Stack a via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Stack a via2 with its metal2 and metal3 pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Join metal1 to the local interconnect below
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place a generated device with its own origin at (x, y)
proc place {name device x y args} {
    box values 0 0 0 0
    eval [list magic::gencell sky130::$device $name] $args
    select cell $name
    set def [lindex [what -list] 2 0 1]
    delete
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $def child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

# Draw a tap ring on its centre line, with contacts on every side
proc tap_ring {x1 y1 x2 y2 diff contact} {
    set half 0.085
    rect $diff [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $diff [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect $diff [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect $diff [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect locali [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect locali [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect locali [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect locali [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]

    # Contacts stop short of the corners, as in the kit's generated rings
    set inset 0.48
    rect $contact [expr {$x1 + $inset}] [expr {$y2 - $half}] [expr {$x2 - $inset}] [expr {$y2 + $half}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]
    rect $contact [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]
    rect $contact [expr {$x2 - $half}] [expr {$y1 + $inset}] [expr {$x2 + $half}] [expr {$y2 - $inset}]
}

# Set the floorplan (um)
set cap_y -24.7
set row_y 8.0
set mirror_top 18.7
set res_x 17.0
set mfe_x -13.5
set mfe_y 9.5

# Set the spine positions (metal3)
set spine_vss 11.3
set spine_gf 12.1
set spine_g 12.9

# Set the track heights over the PMOS row (metal2)
set row_gf [expr {$row_y + 2.32}]
set row_vout [expr {$row_y + 1.1}]
set row_vss [expr {$row_y + 0.1}]
set row_g [expr {$row_y - 0.9}]

# Set the mirror track heights below its ring
set mirror_vss 13.2
set mirror_g 12.6
set mirror_fol 12.0

# Place the PMOS row: dummy, four M21, M20, four M21, dummy, each finger a device of its own
place XP sky130_fd_pr__pfet_01v8_lvt 0 $row_y w 4 l 1 nf 11 doverlap 0 viagl 100
set pitch 1.86
for {set i 0} {$i < 11} {incr i} {
    set f [expr {($i - 5) * $pitch}]
    set left [expr {$f - 0.645}]
    set right [expr {$f + 0.645}]
    via1 $left $row_vout
    if {$i == 0 || $i == 10} {
        # Tie the dummy's gate, source and drain to VOUT
        rect metal1 [expr {$f - 0.76}] [expr {$row_y - 2.435}] [expr {$f + 0.76}] [expr {$row_y - 1.94}]
    } elseif {$i == 5} {
        # Join M20's drain to its lower gate contact
        via1 $right $row_g
        rect metal1 [expr {$f + 0.2}] [expr {$row_y - 2.435}] [expr {$f + 0.76}] [expr {$row_y - 2.205}]
        rect metal1 [expr {$f + 0.53}] [expr {$row_y - 2.435}] [expr {$f + 0.76}] [expr {$row_y - 1.94}]
    } else {
        via1 $right $row_vss
        via1 $f $row_gf
    }
}

# Tie the n-well ring to VOUT
via1 -10.515 $row_vout

# Draw the row tracks
rect metal2 -14.055 [expr {$row_vout - 0.16}] 8.815 [expr {$row_vout + 0.16}]
rect metal2 -6.955 [expr {$row_vss - 0.16}] [expr {$spine_vss + 0.19}] [expr {$row_vss + 0.16}]
rect metal2 0.485 [expr {$row_g - 0.16}] [expr {$spine_g + 0.19}] [expr {$row_g + 0.16}]
rect metal2 -11.61 [expr {$row_gf - 0.16}] [expr {$spine_gf + 0.19}] [expr {$row_gf + 0.16}]
via2 $spine_vss $row_vss
via2 $spine_g $row_g
via2 $spine_gf $row_gf

# Place the EN switch from gf to VOUT, body on VOUT
place XMFE sky130_fd_pr__pfet_01v8 $mfe_x $mfe_y w 0.42 l 0.5 viagl 100
set mfe_source [expr {$mfe_x - 0.395}]
via1 $mfe_source $mfe_y
rect metal1 [expr {$mfe_x - 1.08}] [expr {$mfe_y - 0.15}] [expr {$mfe_x - 0.28}] [expr {$mfe_y + 0.15}]
rect metal2 [expr {$mfe_source - 0.16}] [expr {$row_vout - 0.16}] [expr {$mfe_source + 0.16}] [expr {$mfe_y + 0.16}]
rect metal1 [expr {$mfe_x + 0.28}] [expr {$mfe_y - 0.15}] -11.3 [expr {$mfe_y + 0.15}]

# Place the gate filter capacitor: ten W=10 L=10 devices, two fingers by five rows
place XCF sky130_fd_pr__nfet_01v8_lvt 0 $cap_y w 10 l 10 nf 2 m 5 viagr 100
set cap_pitch 11.09

# Strap the gate contacts of each row and the rows to one another
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$cap_y + ($r - 2) * $cap_pitch}]
    rect metal1 -11.6 [expr {$y + 5.16}] 10.125 [expr {$y + 5.39}]
    rect metal1 -11.6 [expr {$y - 5.39}] 10.125 [expr {$y - 5.16}]
    if {$r < 4} {
        rect metal1 -11.6 [expr {$y + 5.16}] 10.125 [expr {$y + $cap_pitch - 5.16}]
    }
    foreach x {-10.29 0 10.29} {
        via1 $x $y
    }
}
set cap_bottom [expr {$cap_y - 2 * $cap_pitch - 5.39}]
rect metal1 -11.6 $cap_bottom -11.3 [expr {$row_gf + 0.16}]
via1 -11.45 $row_gf

# Tie source, drain and ring of the capacitor to VSS
set cap_vss 3.3
foreach x {-10.29 0 10.29} {
    rect metal2 [expr {$x - 0.16}] [expr {$cap_y - 2 * $cap_pitch - 0.16}] [expr {$x + 0.16}] [expr {$cap_vss + 0.16}]
}
rect metal2 -10.45 [expr {$cap_vss - 0.16}] [expr {$spine_vss + 0.19}] [expr {$cap_vss + 0.16}]
via1 10.86 2.9
rect metal2 10.70 2.74 [expr {$spine_vss + 0.19}] [expr {$cap_vss + 0.19}]
via2 $spine_vss $cap_vss

# Place the NMOS mirror: dummy, MF2, MF1, MF3, dummy, with diffusion tops aligned
set mirror {
    MD1 -6 1.2
    XMF2 -3 1.2
    XMF1 0 4
    XMF3 3 3.2
    MD2 6 3.2
}
foreach {name x width} $mirror {
    set y [expr {$mirror_top - $width / 2.0 + 0.155}]
    place $name sky130_fd_pr__nfet_01v8 $x $y w $width l 2 guard 0 botc 0
}
tap_ring -7.9 14.0 7.9 [expr {$mirror_top + 0.9}] psubdiff psubdiffcont

# Tie gate, source and drain of each dummy together on VSS
set contact_bottom [expr {$mirror_top + 0.16}]
set contact_top [expr {$mirror_top + 0.39}]
foreach x {-6 6} {
    rect metal1 [expr {$x - 1.26}] [expr {$mirror_top - 0.3}] [expr {$x + 1.26}] $contact_top
}

# Join the gates of MF2 and MF1, and MF1's drain to its gate
rect metal1 -3.98 $contact_bottom 0.98 $contact_top
rect metal1 0.5 [expr {$mirror_top - 0.3}] 1.26 $contact_top

# Bring sources and drains down through the ring to the tracks
set strips [list \
    -7.145 1.2 vss \
    -4.145 1.2 vss \
    -1.855 1.2 g \
    -1.145 4 vss \
    1.145 4 fol \
    1.855 3.2 vss \
    4.145 3.2 g \
    4.855 3.2 vss]
foreach {x width net} $strips {
    set track [set mirror_$net]
    rect metal1 [expr {$x - 0.115}] [expr {$track - 0.16}] [expr {$x + 0.115}] [expr {$mirror_top - $width + 0.01}]
    via1 $x $track
    if {$net eq "vss"} {
        mcon $x 14.0
    }
}
rect metal2 -7.305 [expr {$mirror_vss - 0.16}] [expr {$spine_vss + 0.19}] [expr {$mirror_vss + 0.16}]
rect metal2 -2.015 [expr {$mirror_g - 0.16}] [expr {$spine_g + 0.19}] [expr {$mirror_g + 0.16}]
rect metal2 -0.5 [expr {$mirror_fol - 0.16}] 1.305 [expr {$mirror_fol + 0.16}]
via2 $spine_vss $mirror_vss
via2 $spine_g $mirror_g

# Place the gate filter: eight L=100 bars in series, g on bar 0 and gf on bar 7
place XRF sky130_fd_pr__res_high_po_0p35 $res_x 0 l 100 nx 8 viagl 100
set bar0 [expr {$res_x - 2.905}]
set bar_pitch 0.83
for {set i 0} {$i < 7} {incr i} {
    set xa [expr {$bar0 + $i * $bar_pitch - 0.125}]
    set xb [expr {$bar0 + ($i + 1) * $bar_pitch + 0.125}]
    if {$i % 2 == 0} {
        rect metal1 $xa -51.4 $xb -50.6
    } else {
        rect metal1 $xa 50.6 $xb 51.4
    }
}
set bar7 [expr {$bar0 + 7 * $bar_pitch}]
via1 $bar0 50.4
rect metal2 [expr {$spine_g - 0.19}] 50.24 [expr {$bar0 + 0.16}] 50.56
via2 $spine_g 50.4
via1 $bar7 51.6
rect metal2 [expr {$spine_gf - 0.19}] 51.44 [expr {$bar7 + 0.16}] 51.76
via2 $spine_gf 51.6

# Tie the resistor ring to VSS
set ring_left [expr {$res_x - 3.645}]
via1 $ring_left -45.0
rect metal2 [expr {$spine_vss - 0.19}] -45.16 [expr {$ring_left + 0.16}] -44.84
via2 $spine_vss -45.0

# Draw the spines
rect metal3 [expr {$spine_vss - 0.2}] -45.2 [expr {$spine_vss + 0.2}] [expr {$mirror_vss + 0.2}]
rect metal3 [expr {$spine_gf - 0.2}] [expr {$row_gf - 0.2}] [expr {$spine_gf + 0.2}] 51.8
rect metal3 [expr {$spine_g - 0.2}] [expr {$row_g - 0.2}] [expr {$spine_g + 0.2}] 50.6

# Label the ports in the schematic's order
proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
pin VOUT metal2 -12.8 [expr {$row_vout - 0.16}] -12.2 [expr {$row_vout + 0.16}]
pin VSS metal3 [expr {$spine_vss - 0.2}] -20.3 [expr {$spine_vss + 0.2}] -19.7
pin EN metal1 [expr {$mfe_x - 0.2}] [expr {$mfe_y + 0.445}] [expr {$mfe_x + 0.2}] [expr {$mfe_y + 0.615}]
pin fol metal2 -0.4 [expr {$mirror_fol - 0.16}] 0.2 [expr {$mirror_fol + 0.16}]
pin vbn metal1 2.2 $contact_bottom 3.8 $contact_top

# Check DRC and write every cell
select top cell
drc check
drc catchup
puts "follower: DRC [drc listall count total]"
writeall force
quit -noprompt
