Guest-rail wake-up from enable
.include ../spice/guest_rail.spice
.param iload=1m
.param t_en=5u
.param refsel=0

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref {10k + refsel*1e12}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
Ren en_src en 1k

* REFSEL = refsel * VIN. With refsel=1 the on-chip reference drives VREF, which the outside
* source then leaves open, and the trim sits at its middle code (10000).
Erefsel refsel 0 vin 0 {refsel}
xdut vin 0 vout en vref refsel vin 0 0 0 0 guest_rail

* Load as a conductance that draws iload at 1.2 V, 1.2 kOhm by default
Gload vout 0 vout 0 {iload/1.2}

.control
save v(vout) v(en) i(vsup)
tran 10n 40u
write wake.raw v(vout) v(en) i(vsup)
.endc
.end
