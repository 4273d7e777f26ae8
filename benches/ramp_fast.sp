Guest-rail start on a fast supply ramp at zero load
.include ../spice/guest_rail.spice

* Supply ramp from 0 V in 10 us with enable tied to it
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ren vin en 1k

* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 guest_rail

.control
save v(vout)
tran 10n 150u
write ramp_fast.raw v(vout)
.endc
.end
