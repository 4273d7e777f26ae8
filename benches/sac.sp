Guest-rail sensing-and-control currents against load
.include ../spice/guest_rail.spice

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k

* Ammeters in aux and fol
* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 vfb vfb aux_sac aux_ea fol_sac fol_follower guest_rail_core
Vaux aux_sac aux_ea 0
Vfol fol_sac fol_follower 0
Iload vout 0 0

* Seed the beta multiplier away from its zero-current state
.nodeset v(xdut.vbn)=0.56 v(xdut.vbp)={vdd-1.06}

.control
save v(vout) i(vaux) i(vfol) v(xdut.vbn)
dc iload 0 1m 10u
write sac.raw
.endc
.end
