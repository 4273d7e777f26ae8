* follower block testbench: idle and floor currents, output conductance and the gate filter's corner

* VOUT held at 1.2 V through an ammeter; the AC source measures the admittance seen from VOUT
Vout vout_s 0 dc 1.2 ac 1
Vmeas vout_s vout 0
Vsup vin 0 {vdd}
Ven en 0 {vdd}

* Bias stand-in: 0.5 uA into the vbn diode unit of the bias cell
Ibn vin vbn 0.5u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* fol from the sac: 1 uA at zero load, falling to 0 from about 500 uA of load
Ifol vin fol dc 1u

* Device under test
Xdut vout 0 en fol vbn follower

.control
set noaskquit
op
let idle_ua = i(vmeas) * 1e6
echo "idle_ua = $&idle_ua"
alter Ifol dc = 0
op
let floor_ua = i(vmeas) * 1e6
echo "floor_ua = $&floor_ua"
alter Ifol dc = 1u
ac dec 20 100 10meg
let gout = real(i(vmeas))
meas ac g_low find gout at=100
meas ac g_high find gout at=5meg
let g_mid = (g_low + g_high) / 2
meas ac corner_hz when gout = g_mid
let gout_low_us = g_low * 1e6
let gout_high_us = g_high * 1e6
let corner_khz = corner_hz / 1e3
echo "gout_low_us = $&gout_low_us"
echo "gout_high_us = $&gout_high_us"
echo "corner_khz = $&corner_khz"
.endc
.end
