# sac: sense and control pair

snap internal
load sac

# Paint, contact and label helpers in microns
proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generate a kit device with its origin at (x, y)
proc device {name type x y args} {
    box 0 0 0 0
    eval [list magic::gencell sky130::$type $name] $args
    select cell $name
    set bb [box values]
    move to [expr {[um $x] - ([lindex $bb 2] - [lindex $bb 0]) / 2}] \
        [expr {[um $y] - ([lindex $bb 3] - [lindex $bb 1]) / 2}]
    select clear
}

# Place the sense string, seven units side by side in one substrate ring
puts "sac: sense resistor"
device RS sky130_fd_pr__res_high_po_0p35 0 0 w 0.35 l 24 nx 7 guard 1 viagb 100

# Place the degeneration, R8 to R13 then R14 and R15, in one substrate ring
puts "sac: degeneration"
device RD sky130_fd_pr__res_high_po_0p35 24.5 0 w 0.35 l 24 nx 8 guard 1 viagb 100

# Place the cascode pair
# M1 sits on the axis between two columns of ten M3 units, the right column
# flipped so the two halves mirror each other. M1's body is VOUT and M3's is
# SENSE, so each has its own well and ring.
puts "sac: cascode pair"
device M3A sky130_fd_pr__pfet_01v8 8 0 w 1 l 0.5 m 10 guard 1 viagt 100
device M1 sky130_fd_pr__pfet_01v8 12 0 w 1 l 0.5 nf 1 guard 1 viagl 100
device M3B sky130_fd_pr__pfet_01v8 16 0 w 1 l 0.5 m 10 guard 1 viagt 100
select cell M3B
sideways
select clear
device M2 sky130_fd_pr__nfet_01v8 12 -14 w 0.8 l 2 nf 1 guard 1 viagl 100

# Place the input pair
# M6 and M7 have different bodies (sa, sf), so interdigitating them would
# need one well. They stand side by side, mirrored about the M1 axis, each
# in its own well and ring. Each is ten fingers of 5 um, the outer two being
# dummies tied to the source, so the eight active fingers give W=40.
puts "sac: input pair"
device M6 sky130_fd_pr__pfet_01v8 6 23 w 5 l 0.35 nf 10 guard 1 viagl 100 viagr 100
device M7 sky130_fd_pr__pfet_01v8 18 23 w 5 l 0.35 nf 10 guard 1 viagl 100 viagr 100

# Place the tail, M4 and M5 as two fingers sharing the drain
puts "sac: tail"
device M45 sky130_fd_pr__pfet_01v8 12 31.5 w 4 l 2 nf 2 guard 1 viagl 100 viagr 100

puts "sac: wiring"

# Chain the sense string, tap at R1 and VSS after R7
foreach {k side} {1 bottom 2 top 3 bottom 4 top 5 bottom 6 top} {
    set x [expr {($k - 4) * 0.83}]
    set y [expr {$side eq "top" ? 12.35 : -12.35}]
    hwire metal1 $y [expr {$x - 0.125}] [expr {$x + 0.955}] 0.3
}
rect metal1 2.365 -14.76 2.615 -14.05

# Chain the degeneration, tail into R8 and R14
foreach {k side} {1 bottom 2 top 3 bottom 4 top 5 bottom 7 bottom} {
    set x [expr {24.5 + ($k - 4.5) * 0.83}]
    set y [expr {$side eq "top" ? 12.35 : -12.35}]
    hwire metal1 $y [expr {$x - 0.125}] [expr {$x + 0.955}] 0.3
}

# Join the M3 sources to their rings, drains to metal2
foreach {center source drain} {8 7.605 8.395 16 16.395 15.605} {
    for {set i 0} {$i < 10} {incr i} {
        set y [expr {-9.81 + 2.18 * $i}]
        via1 $source $y
        via1 $drain $y
    }
    vwire metal2 $source -9.97 11.3 0.32
    vwire metal2 $drain -9.97 10.0 0.32
    via1 $source 11.14
    vwire metal1 $center -12.15 10.745 0.14
    rect metal1 [expr {$center - 0.94}] 11.025 [expr {$center + 0.94}] 12.1
}
hwire metal1 11.95 7.06 16.94 0.3

# Tie M1 as a diode, source to its ring
rect metal1 10.92 -0.15 11.72 0.15
rect metal1 11.77 -0.935 12.51 -0.705
rect metal1 12.28 -0.935 12.51 -0.5
vwire metal1 12 -12.15 -0.705 0.2

# Tie M2 source to its ring, drain up to vcas
rect metal1 10.17 -14.15 10.97 -13.85
via1 13.145 -14
via1 13.145 -12
vwire metal2 13.145 -14 -12 0.32

# Strap vcas under the cascode columns
hwire metal1 -12 7.93 16.07 0.3

# Wire the pair: sources on the lower bus, drains on the upper
foreach center {6 18} {
    set left [expr {$center - 3.2}]
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$left + 0.64 * $k}]
        if {$k % 2 == 0 && $k != 0 && $k != 10} {
            via1 $x 24.2
        } else {
            via1 $x 21.8
        }
    }
    hwire metal2 21.8 [expr {$left - 0.16}] [expr {$left + 6.56}] 0.4
    hwire metal2 24.2 [expr {$left + 1.12}] [expr {$left + 5.28}] 0.4
    rect metal1 [expr {$center - 3.885}] 22.85 [expr {$center - 3.085}] 23.15
    rect metal1 [expr {$center + 3.085}] 22.85 [expr {$center + 3.885}] 23.15
    foreach {stub near far} {25.5 25.705 25.935 20.5 20.295 20.065} {
        rect metal1 [expr {$center - 3.315}] $stub [expr {$center - 3.085}] $far
        rect metal1 [expr {$center - 3.315}] $near [expr {$center - 2.725}] $far
        rect metal1 [expr {$center + 3.085}] $stub [expr {$center + 3.315}] $far
        rect metal1 [expr {$center + 2.725}] $near [expr {$center + 3.315}] $far
        rect metal1 [expr {$center - 2.395}] $near [expr {$center + 2.395}] $far
    }
}

# Wire the tail: sources to the ring, drain down to metal2
rect metal1 9.025 31.35 9.825 31.65
rect metal1 14.175 31.35 14.975 31.65
rect metal1 9.875 29.065 14.125 29.295
via1 12 30.5
vwire metal2 12 15.3 30.66 0.32

# Route tail on metal3 to R8 and R14
via2 12 15.5
foreach x {21.595 26.575} {
    via1 $x 13.5
    vwire metal2 $x 13.5 15.5 0.32
    via2 $x 15.5
}
hwire metal3 15.5 11.8 26.775 0.4

# Route sa from R13 to the M6 sources
via1 25.745 13.5
vwire metal2 25.745 13.5 16.5 0.32
via2 25.745 16.5
hwire metal3 16.5 3.24 25.945 0.4
via2 3.44 16.5
vwire metal2 3.44 16.5 21.8 0.32

# Route sf from R15 to the M7 sources
via1 27.405 13.5
vwire metal2 27.405 13.5 17.5 0.32
via2 27.405 17.5
hwire metal3 17.5 20.36 27.605 0.4
via2 20.56 17.5
vwire metal2 20.56 17.5 21.8 0.32

# Route tap from R1 and the M3 drains to the M7 gate
via1 -2.49 13
vwire metal2 -2.49 10 13 0.32
foreach x {-2.49 8.395 15.605 19} {
    via2 $x 10
}
hwire metal3 10 -2.69 19.2 0.4
vwire metal2 19 10 20.18 0.32
via1 19 20.18

# Join the rings and M2 to the VSS bus
hwire metal1 -17 -3.5 28.5 0.4
rect metal1 -0.5 -17 0.5 -14.6
rect metal1 24 -17 25 -14.6
rect metal1 10.17 -17 10.4 -15

# Label the ports
puts "sac: ports"
pin VIN metal1 9.025 30 9.255 33
pin VSS metal1 -3.5 -17.2 -2.5 -16.8
pin EN metal1 -3.5 -19 -3 -18.5
pin enb metal1 -2 -19 -1.5 -18.5
pin SENSE metal1 11 11.8 13 12.1
pin VTH metal1 5 20.065 7 20.295
pin VOUT metal1 10.92 -1 11.15 1
pin vbp metal1 11 29.065 13 29.295
pin vbn metal1 11.02 -14.79 12.98 -14.56
pin aux metal2 5 24 7 24.4
pin fol metal2 17 24 19 24.4

# Check and save
select top cell
drc check
drc catchup
puts "sac: drc errors [drc listall count total]"
writeall force
quit -noprompt
