Guest-rail supply current with enable low
.include ../spice/guest_rail.spice

* Supply, reference and enable low
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 0
Ren en_src en 1k

* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 vfb vfb aux aux fol fol guest_rail_core

.control
save v(vin) v(xdut.gate) i(vsup)
op
write off.raw
.endc
.end
