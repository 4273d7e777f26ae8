Reference start on a slow supply ramp
.include ../spice/guest_rail.spice
.param offset=0

* Ramp the supply, EN and REFSEL tied to it
Vsup vsup 0 pwl(0 0 50u {vdd})
Rsup vsup vin 0.5
Ren vin en 1k
Rrefsel vin refsel 1k

* Place the bias block and the reference, trim at its middle code (10000)
xbias vin 0 en enb vbn vbp bias
xref vin 0 en refsel vin 0 0 0 0 vref refgood vbn qb qb_opamp pg pg ref_split

* Force the opamp offset at its non-inverting input
Voffset qb_opamp qb {offset}

.control
save v(vref) v(refgood) v(vin) v(xref.qa) v(qb) v(pg)
tran 20n 100u
write ref_start.raw v(vref) v(refgood) v(vin) v(xref.qa) v(qb) v(pg)

* Read VREF and refgood at the end
meas tran vref_v avg v(vref) from=95u to=100u
meas tran refgood_v find v(refgood) at=100u
let error_pct = 100 * abs(vref_v / 0.9 - 1)
echo "vref_v = $&vref_v"
echo "error_pct = $&error_pct"
echo "refgood_v = $&refgood_v"
.endc
.end
