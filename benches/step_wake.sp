Guest-rail load step from zero to 5 mA 30 us after enable
.include ../spice/guest_rail.spice

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_src en 1k

xdut vin 0 vout en vref guest_rail

* Load with a 1 us edge 30 us after EN rises, while the droop boost's detector node is still
* falling back from where wake-up pushed it
Iload vout 0 pwl(0 0 35u 0 36u 5m)

.control
save v(vout) i(vsup)
tran 10n 50u
write step_wake.raw v(vout) i(vsup)
.endc
.end
