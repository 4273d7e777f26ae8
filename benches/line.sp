Guest-rail line transient from 1.6 to 1.98 V and back
.include ../spice/guest_rail.spice
.param iload=0
.param t_rise=120u
.param t_fall=180u

* Supply: settle at the corner's vdd, move slowly to 1.6 V, then step to 1.98 V and back in 1 us
Vsup vsup 0 pwl(0 {vdd} 40u {vdd} 45u 1.6 {t_rise} 1.6 {t_rise+1u} 1.98 {t_fall} 1.98 {t_fall+1u} 1.6)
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
tran 10n 240u
write line.raw v(vout) v(vin)
.endc
.end
