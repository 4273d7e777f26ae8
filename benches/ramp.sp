Guest-rail start on a slow supply ramp
.include ../spice/guest_rail.spice

* Supply ramp with enable tied to it
Vsup vsup 0 pwl(0 0 50u {vdd})
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ren vin en 1k

xdut vin 0 vout en vref guest_rail
Rload vout 0 1.2k

.control
save v(vout) i(vsup)
tran 20n 100u
write ramp.raw v(vout) i(vsup)
.endc
.end
