Guest-rail loop gain at VFB by double injection
.include ../spice/guest_rail.spice
.param iload=0

* Supply, reference and enable
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k

* Probe from the amplifier input (vfb) to the divider tap (vfb_tap)
* REFSEL low: the reference is off and VREF comes from outside
xdut vin 0 vout en vref 0 0 0 0 0 0 vfb_tap vfb aux aux fol fol guest_rail_core
Vprobe vfb vfb_tap dc 0 ac 1
Iinject 0 vfb dc 0 ac 0
Iload vout 0 {iload}

* Seed the beta multiplier away from its zero-current state
.nodeset v(xdut.vbn)=0.56 v(xdut.vbp)={vdd-1.06}

.control
save v(vfb) v(vfb_tap) i(vprobe) v(xdut.vbn)
op
if v(xdut.vbn) < 0.2
  echo "error: loop: the bias sits in its zero-current state"
  quit 1
end
ac dec 20 1m 100meg
write loop_v.raw v(vfb) v(vfb_tap)
alter vprobe ac = 0
alter iinject ac = 1
ac dec 20 1m 100meg
write loop_i.raw i(vprobe)
.endc
.end
