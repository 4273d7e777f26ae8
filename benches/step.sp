Guest-rail load step from zero to 5 mA and back
.include ../spice/guest_rail.spice
.param t_step=60u
.param t_release=80u
.param t_probe=82u

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_src en 1k

* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 guest_rail

* Load with 1 us edges, then a 20 uA probe 1 us after the release
Iload vout 0 pwl(0 0 {t_step} 0 {t_step+1u} 5m {t_release} 5m {t_release+1u} 0)
Iprobe vout 0 pwl(0 0 {t_probe} 0 {t_probe+10n} 20u)

.control
save v(vout) i(vsup)
tran 10n 120u
write step.raw v(vout) i(vsup)
.endc
.end
