Guest-rail quiescent current from enable at zero load
.include ../spice/guest_rail.spice

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_src en 1k

xdut vin 0 vout en vref guest_rail

.control
save v(vout) i(vsup)
tran 20n 150u
write iq.raw v(vout) i(vsup)
.endc
.end
