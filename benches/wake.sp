Guest-rail wake-up from enable at 1 mA
.include ../spice/guest_rail.spice

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_src en 1k

xdut vin 0 vout en vref guest_rail
Rload vout 0 1.2k

.control
save v(vout) v(en) i(vsup)
tran 10n 40u
write wake.raw v(vout) v(en) i(vsup)
.endc
.end
