Guest-rail quiescent current from enable at zero load
.include ../spice/guest_rail.spice
.param refsel=0

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref {10k + refsel*1e12}
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_src en 1k

* REFSEL = refsel * VIN. With refsel=1 the on-chip reference drives VREF, which the outside
* source then leaves open, and the trim sits at its middle code (10000).
Erefsel refsel 0 vin 0 {refsel}
xdut vin 0 vout en vref refsel vin 0 0 0 0 guest_rail

.control
save v(vout) i(vsup)
tran 20n 150u
write iq.raw v(vout) i(vsup)
.endc
.end
