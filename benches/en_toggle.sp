Guest-rail enable toggled low and high again
.include ../spice/guest_rail.spice
.param iload=1m
.param tlow=5u
.param refsel=0

* Supply, reference and enable: EN rises at 5 us, falls at 60 us and rises again after tlow
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref {10k + refsel*1e12}
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd} 60u {vdd} 60.01u 0 {60e-6+tlow} 0 {60.01e-6+tlow} {vdd})
Ren en_src en 1k

* REFSEL = refsel * VIN. With refsel=1 the on-chip reference drives VREF, which the outside
* source then leaves open, and the trim sits at its middle code (10000).
Erefsel refsel 0 vin 0 {refsel}
xdut vin 0 vout en vref refsel vin 0 0 0 0 guest_rail

* Load as a conductance that draws iload at 1.2 V. A current source would drive VOUT below ground
* once EN is low, and iload=0 leaves VOUT open.
Gload vout 0 vout 0 {iload/1.2}

.control
save v(vout) v(en) i(vsup)
tran 10n 150u 0 20n
write en_toggle.raw v(vout) v(en) i(vsup)

* Levels before EN falls, at its second rising edge and at the end
meas tran en_back_s when v(en)=0.8 rise=2
meas tran vout_on_v avg v(vout) from=55u to=60u
meas tran vout_at_rise_v find v(vout) at=$&en_back_s
meas tran vout_min_v min v(vout) from=$&en_back_s to=150u
meas tran vout_max_v max v(vout) from=$&en_back_s to=150u
meas tran vout_end_v avg v(vout) from=145u to=150u
meas tran vsup_min_a min i(vsup) from=$&en_back_s to=150u

* Last sample outside 2 % of the level before EN fell
let band = 0.02 * vout_on_v
let outside = (time gt en_back_s) * (abs(v(vout) - vout_on_v) gt band)
let last = vecmax(time * outside)
let recover_us = 0
if last > en_back_s
  let recover_us = (last - en_back_s) * 1e6
end
let recovered = abs(vout_end_v - vout_on_v) le band

* Figures
let drop_mv = (vout_on_v - vout_at_rise_v) * 1e3
let undershoot_mv = (vout_on_v - vout_min_v) * 1e3
let overshoot_mv = (vout_max_v - vout_on_v) * 1e3
let inrush_ma = -vsup_min_a * 1e3
let sag_mv = (vout_at_rise_v - vout_min_v) * 1e3
let rise_mv = (vout_max_v - vout_end_v) * 1e3
let excursion_mv = max(sag_mv, rise_mv)
echo "drop_mv = $&drop_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "recover_us = $&recover_us"
echo "recovered = $&recovered"
echo "inrush_ma = $&inrush_ma"
echo "sag_mv = $&sag_mv"
echo "rise_mv = $&rise_mv"
echo "excursion_mv = $&excursion_mv"
.endc
.end
