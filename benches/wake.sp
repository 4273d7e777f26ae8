Guest-rail wake-up from enable
.include ../spice/guest_rail.spice
.param iload=1m
.param t_en=5u

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
Ren en_src en 1k

xdut vin 0 vout en vref guest_rail

* Load as a conductance that draws iload at 1.2 V, 1.2 kOhm by default
Gload vout 0 vout 0 {iload/1.2}

.control
save v(vout) v(en) i(vsup)
tran 10n 40u
write wake.raw v(vout) v(en) i(vsup)
.endc
.end
