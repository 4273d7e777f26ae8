Reference core loop gain at PG by double injection
.include ../spice/guest_rail.spice

* Feed supply, EN and REFSEL
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrefsel refsel_src 0 {vdd}
Rrefsel refsel_src refsel 1k

* Place the bias block and the reference, trim at its middle code (10000)
xbias vin 0 en enb vbn vbp bias
xref vin 0 en refsel vin 0 0 0 0 vref refgood vbn qb qb pg pg_opamp ref_split

* Probe from the mirror gates (pg) to the opamp output (pg_opamp)
Vprobe pg pg_opamp dc 0 ac 1
Iinject 0 pg dc 0 ac 0

* Seed the bias and the core away from their zero-current states, with the start-up released
* and both timers run out
.nodeset v(vbn)=0.56 v(vbp)={vdd-1.06}
.nodeset v(xref.qa)=0.7 v(qb)=0.7 v(pg)={vdd-0.65} v(pg_opamp)={vdd-0.65}
.nodeset v(xref.xcore.st)=0 v(xref.xcore.tm)={vdd} v(xref.xcore.tw)={vdd} v(xref.xcore.tq)={vdd}

.control
save v(pg) v(pg_opamp) i(vprobe) v(xref.qa) v(vbn)

* Find the operating point, failing on a dead core or bias
op
if v(xref.qa) < 0.4
  echo "error: ref_loop: the reference core is not running"
  quit 1
end
if v(vbn) < 0.2
  echo "error: ref_loop: the bias sits in its zero-current state"
  quit 1
end
let qa_v = v(xref.qa)
let pg_v = v(pg)
echo "qa_v = $&qa_v"
echo "pg_v = $&pg_v"

* Inject voltage
ac dec 20 1m 100meg
write ref_loop_v.raw v(pg) v(pg_opamp)

* Inject current
alter vprobe ac = 0
alter iinject ac = 1
ac dec 20 1m 100meg
write ref_loop_i.raw i(vprobe)
.endc
.end
