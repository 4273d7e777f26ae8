* bias block testbench: off current, start-up time and branch voltages

* Supplies, EN through 1 kOhm with 10 ns edges
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vmeas vin vin_bias 0
Ven en_s 0 dc 0 pulse(0 {vdd} 5u 10n 10n 1 2)
Ren en_s en 1k

* Device under test
Xdut vin_bias 0 en enb vbn vbp bias

* Users: ea tail and sac tail copies, so that the outputs carry their loads
Xea tail_ea vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 mult=1 m=1
Vea vin tail_ea 0
Xsac tail_sac vbp vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=2 m=2
Vsac tail_sac 0 0

.control
set noaskquit
save v(vbn) v(vbp) v(enb) i(vmeas)
tran 10n 20u
meas tran off_a avg i(vmeas) from=3u to=4.9u
meas tran on_a avg i(vmeas) from=15u to=20u
meas tran vbn_v avg v(vbn) from=15u to=20u
meas tran vbp_v avg v(vbp) from=15u to=20u
meas tran t_on when v(vbn)=0.3 rise=1
let bias_on_ua = on_a * 1e6
let off_ua = off_a * 1e6
let start_us = (t_on - 5u) * 1e6
echo "bias_on_ua = $&bias_on_ua"
echo "off_ua = $&off_ua"
echo "start_us = $&start_us"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
.endc
.end
