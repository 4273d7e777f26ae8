Guest-rail supply rejection
.include ../spice/guest_rail.spice
.param iload=5m
.param refsel=0

* Supply with a small signal, reference and enable
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5
Vref vref_src 0 0.9
Rref vref_src vref {10k + refsel*1e12}
Ven en_src 0 {vdd}
Ren en_src en 1k

* REFSEL = refsel * VIN. With refsel=1 the on-chip reference drives VREF, which the outside
* source then leaves open, and the trim sits at its middle code (10000).
Erefsel refsel 0 vin 0 {refsel}
xdut vin 0 vout en vref refsel vin 0 0 0 0 vfb vfb aux aux fol fol guest_rail_core
Iload vout 0 {iload}

* Seed the beta multiplier and the reference core away from their zero-current states
.nodeset v(xdut.vbn)=0.56 v(xdut.vbp)={vdd-1.06}
.nodeset v(xdut.xref.xsplit.qa)=0.7 v(xdut.xref.qb)=0.7 v(xdut.xref.pg)={vdd-0.65}
.nodeset v(xdut.xref.xsplit.xcore.st)=0 v(xdut.xref.xsplit.xcore.tm)={vdd} v(xdut.xref.xsplit.xcore.tw)={vdd} v(xdut.xref.xsplit.xcore.tq)={vdd}

.control
save v(vout) v(vin) v(xdut.vbn) v(refsel) v(xdut.xref.xsplit.qa) v(vref)
op
if v(xdut.vbn) < 0.2
  echo "error: psrr: the bias sits in its zero-current state"
  quit 1
end
if v(refsel) > 0.5
  if v(xdut.xref.xsplit.qa) < 0.4
    echo "error: psrr: the reference core sits in its zero-current state"
    quit 1
  end
end
ac dec 20 100 10meg
write psrr.raw v(vout) v(vin)
.endc
.end
