Guest-rail start on a slow supply ramp
.include ../spice/guest_rail.spice
.param refsel=0

* Supply ramp with enable tied to it
Vsup vsup 0 pwl(0 0 50u {vdd})
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref {10k + refsel*1e12}
Ren vin en 1k

* REFSEL = refsel * VIN. With refsel=1 the on-chip reference drives VREF, which the outside
* source then leaves open, and the trim sits at its middle code (10000).
Erefsel refsel 0 vin 0 {refsel}
xdut vin 0 vout en vref refsel vin 0 0 0 0 guest_rail
Rload vout 0 1.2k

.control
save v(vout) i(vsup)
tran 20n 100u
write ramp.raw v(vout) i(vsup)
.endc
.end
