Guest-rail output noise at 5 mA with the on-chip reference
.include ../spice/guest_rail.spice

* Feed supply and enable, the supply doubling as the noise input source
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5
Ven en_src 0 {vdd}
Ren en_src en 1k

* Raise REFSEL and leave the outside source open. Its resistor is noiseless, so that the
* external-mode run below reads the regulator without any reference noise.
Vrefsel refsel 0 {vdd}
Vref vref_src 0 0.9
Rref vref_src vref 1e12 noisy=0

* Place the regulator, trim at its middle code (10000), 5 mA load
xdut vin 0 vout en vref refsel vin 0 0 0 0 guest_rail
Iload vout 0 5m

* Seed the bias, and the reference core with its start-up released and both timers run out
.nodeset v(xdut.xcore.vbn)=0.56 v(xdut.xcore.vbp)={vdd-1.06}
.nodeset v(xdut.xcore.xref.xsplit.qa)=0.7 v(xdut.xcore.xref.qb)=0.7
.nodeset v(xdut.xcore.xref.pg)={vdd-0.65}
.nodeset v(xdut.xcore.xref.xsplit.xcore.st)=0
.nodeset v(xdut.xcore.xref.xsplit.xcore.tm)={vdd} v(xdut.xcore.xref.xsplit.xcore.tw)={vdd} v(xdut.xcore.xref.xsplit.xcore.tq)={vdd}

.control
* Where Newton, gmin and source stepping fail, the pseudo-transient of the operating point runs
* 1 ms, eight time constants of the reference filter; its default leaves the filter short
optran 1 1 1 1e-06 0.001 0
save v(vout) v(vref) v(xdut.xcore.xref.xsplit.qa)

* Check the operating point in internal mode
op
let qa_v = v(xdut.xcore.xref.xsplit.qa)
let vout_v = v(vout)
let vref_v = v(vref)
echo "qa_v = $&qa_v"
echo "vout_v = $&vout_v"
echo "vref_v = $&vref_v"
if qa_v < 0.4
  echo "error: noise: the reference core is not running"
  quit 1
end
if abs(vout_v - 1.2) > 0.036
  echo "error: noise: VOUT is not within 3 % of 1.2 V in internal mode"
  quit 1
end

* Clear the save list first, because .noise writes no data while one is in place
delete all

* Integrate the output noise from 100 Hz to 100 kHz
noise v(vout) vsup dec 20 100 100k
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"

* Switch to external mode, a noiseless 0.9 V on VREF
alter vrefsel dc = 0
alter rref = 10k
save v(vout)
op
let vout_external_v = v(vout)
echo "vout_external_v = $&vout_external_v"
if abs(vout_external_v - 1.2) > 0.036
  echo "error: noise: VOUT is not within 3 % of 1.2 V in external mode"
  quit 1
end

* Integrate again over the same band
delete all
noise v(vout) vsup dec 20 100 100k
let external_uvrms = onoise_total * 1e6
echo "external_uvrms = $&external_uvrms"
.endc
.end
