* ea block testbench, closed loop with stand-in pass device, divider and output capacitor

* Supplies and inputs
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vmea vin vin_ea 0
Vref vref_s 0 0.9
Rref vref_s vref 10k
Ven en_s 0 dc {vdd} pulse(0 {vdd} 5u 10n 10n 1 2)
Ren en_s en 1k
Venb enb_s 0 dc 0 pulse({vdd} 0 5u 10n 10n 1 2)
Renb enb_s enb 1k

* Bias stand-in, off while EN is low like the bias cell
* Sources hold their DC values in op and ac and their pulses in tran.
Ibn 0 vbn dc 0.5u pulse(0 0.5u 5u 10n 10n 1 2)
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Follower stand-in, its 6.3 uA idle current only
Ifol vout 0 dc 6.3u pulse(0 6.3u 5u 10n 10n 1 2)

* Load and aux current step together, 1 us edges
.param tstep=150u
Iload vout 0 dc 0 pulse(0 5m {tstep} 1u 1u 1 2)
Iaux 0 aux dc 0 pulse(0 1u {tstep} 1u 1u 1 2)

* Device under test
Xdut vin_ea 0 en enb vref vfb gate vout vbn aux ea

* Pass device stand-in
Xpass vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.18 W=600 nf=1 ad=174 as=174 pd=1200.58 ps=1200.58 nrd=0.00048 nrs=0.00048 sa=0 sb=0 sd=0 mult=1 m=1

* Divider stand-in, four 150 kOhm units, VFB one unit below VOUT, with its 1 pF across the top unit
Xr1 vout tap 0 sky130_fd_pr__res_high_po W=0.35 L=149.5 mult=1 m=1
Xr2 tap mid 0 sky130_fd_pr__res_high_po W=0.35 L=149.5 mult=1 m=1
Xr3 mid vth 0 sky130_fd_pr__res_high_po W=0.35 L=149.5 mult=1 m=1
Xr4 vth 0 0 sky130_fd_pr__res_high_po W=0.35 L=149.5 mult=1 m=1
Xcff tap vout sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* Output capacitor stand-in, 200 pF
Xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110

* Loop probe: zero volts at DC, voltage injection for AC
Vprobe vfb tap dc 0 ac 1

.control
set noaskquit
save v(vout) v(gate) v(vin) v(tap) v(vfb) i(vmea)

* Settle at zero load from EN low, then step to 5 mA
tran 20n 250u
meas tran vout_tran_v avg v(vout) from=140u to=150u
meas tran ea_iq_a avg i(vmea) from=140u to=150u
meas tran vout_min min v(vout) from=150u to=200u
meas tran vout_end_v avg v(vout) from=240u to=250u
let ea_iq_ua = ea_iq_a * 1e6
let undershoot_mv = (vout_tran_v - vout_min) * 1e3
echo "ea_iq_ua = $&ea_iq_ua"
echo "undershoot_mv = $&undershoot_mv"
echo "vout_step_end_v = $&vout_end_v"

* DC point and loop gain at each load
foreach load 0 5
  let il = $load * 1e-3
  let ia = $load * 0.2e-6
  alter iload dc = $&il
  alter iaux dc = $&ia
  op
  let vout_v = v(vout)
  let gate_headroom_mv = (v(vin) - v(gate)) * 1e3
  echo "vout_v_{$load}ma = $&vout_v"
  echo "gate_headroom_mv_{$load}ma = $&gate_headroom_mv"
  ac dec 40 1 100meg
  let t = -v(tap) / v(vfb)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let f = real(frequency)
  let n = length(f)
  let i = 1
  let ugf = 0
  let pm = 0
  while i < n
    if tmag[i] < 1
      let k = (ln(tmag[i-1])) / (ln(tmag[i-1]) - ln(tmag[i]))
      let ugf = exp(ln(f[i-1]) + k * (ln(f[i]) - ln(f[i-1])))
      let pm = 180 + tph[i-1] + k * (tph[i] - tph[i-1])
      let i = n
    end
    let i = i + 1
  end
  echo "ugf_hz_{$load}ma = $&ugf"
  echo "pm_deg_{$load}ma = $&pm"
end
.endc
.end
