Reference opamp input offset in unity gain
.include ../spice/guest_rail.spice

* Feed supply and enable
Vsup vin 0 {vdd}
Ven en 0 {vdd}

* Bias the tail from the bias block
xbias vin 0 en enb vbn vbp bias

* Close the opamp on INM, INP at 0.7 V
Vinp inp 0 0.7
xopamp vin 0 en vbn inp out out ref_opamp

* Seed the beta multiplier away from its zero-current state
.nodeset v(vbn)=0.56 v(vbp)={vdd-1.06}

.control
save v(out) v(inp) v(vbn)
op
if v(vbn) < 0.2
  echo "error: ref_offset: the bias sits in its zero-current state"
  quit 1
end
let offset_mv = (v(out) - v(inp)) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
