Guest-rail output voltage at zero load and 5 mA
.include ../spice/guest_rail.spice

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k

* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 vfb vfb aux aux fol fol guest_rail_core
Iload vout 0 0

* Seed the beta multiplier away from its zero-current state
.nodeset v(xdut.vbn)=0.56 v(xdut.vbp)={vdd-1.06}

.control
save v(vout) v(vin) v(xdut.gate) v(xdut.vbn)
dc iload 0 5m 5m
write vout.raw v(vout) v(vin) v(xdut.gate) v(xdut.vbn)
.endc
.end
