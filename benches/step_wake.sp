Guest-rail load step from zero to 5 mA soon after enable
.include ../spice/guest_rail.spice
.param delay=30u
.param t_en=5u

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+10n} {vdd})
Ren en_src en 1k

* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 guest_rail

* Load with a 1 us edge, delay after EN rises, while the wake-up may still be settling
Iload vout 0 pwl(0 0 {t_en+delay} 0 {t_en+1u+delay} 5m)

* Stop 16 us after the step, so that early steps run short
.tran 10n {delay+21u}

.control
save v(vout) i(vsup)
run
write step_wake.raw v(vout) i(vsup)
.endc
.end
