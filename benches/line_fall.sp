Guest-rail supply fall from 1.98 to 1.6 V in 5 us
.include ../spice/guest_rail.spice
.param iload=0
.param t_fall=120u

* Supply: settle at the corner's vdd, move slowly to 1.98 V, then fall to 1.6 V in 5 us
Vsup vsup 0 pwl(0 {vdd} 40u {vdd} 45u 1.98 {t_fall} 1.98 {t_fall+5u} 1.6)
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_src en 1k

* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 guest_rail
Iload vout 0 {iload}

.control
save v(vout) v(vin)
tran 10n 180u
write line_fall.raw v(vout) v(vin)
.endc
.end
