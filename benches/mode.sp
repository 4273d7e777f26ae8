Guest-rail change between the outside and the on-chip reference at 5 mA
.include ../spice/guest_rail.spice
.param t_on=60u
.param t_off=120u

* Feed supply, outside reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k

* Raise REFSEL at t_on and lower it at t_off, 10 ns edges
Vrefsel refsel 0 pwl(0 0 {t_on} 0 {t_on+10n} {vdd} {t_off} {vdd} {t_off+10n} 0)

* Place the regulator, trim at its middle code (10000), 5 mA load
xdut vin 0 vout en vref refsel vin 0 0 0 0 guest_rail
Iload vout 0 5m

* Seed the beta multiplier away from its zero-current state
.nodeset v(xdut.xcore.vbn)=0.56 v(xdut.xcore.vbp)={vdd-1.06}

.control
save v(vout) v(vref) v(refsel)
tran 20n 180u
write mode.raw v(vout) v(vref) v(refsel)
.endc
.end
