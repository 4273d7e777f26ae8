* sac block testbench: aux and fol currents against the sensed load current

* Supply, VOUT at 1.2 V and VTH at its divider tap
Vsup vin 0 {vdd}
Vout vout 0 1.2
Vth vth 0 0.3
Ven en 0 {vdd}
Venb enb 0 0

* Bias stand-ins: 0.5 uA into a copy of the vbn diode, 0.5 uA out of a copy of the vbp diode
Ibn vin vbn 0.5u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Ibp vbp 0 0.5u
Xbp vbp vbp vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Sense current: the 1:100 unit's share of a 0 to 1 mA load, into SENSE
Isense vin sense dc 0

* aux and fol sink into ammeters held near their users' input levels
Vaux aux 0 0.6
Vfol fol 0 0.6

* Device under test
Xdut vin 0 en enb sense vth vout vbp vbn aux fol sac

.control
set noaskquit
dc isense 0 10u 0.1u
let aux_ua = i(vaux) * 1e6
let fol_ua = i(vfol) * 1e6
meas dc aux_0 find aux_ua at=0
meas dc aux_1 find aux_ua at=1u
meas dc aux_5 find aux_ua at=5u
meas dc fol_0 find fol_ua at=0
meas dc fol_1 find fol_ua at=1u
meas dc fol_5 find fol_ua at=5u
meas dc aux_max max aux_ua
let aux_half = aux_max / 2
meas dc sense_half when aux_ua = aux_half
let threshold_load_ua = sense_half * 100 * 1e6
echo "aux_ua at load 0, 100 uA, 500 uA = $&aux_0 $&aux_1 $&aux_5"
echo "fol_ua at load 0, 100 uA, 500 uA = $&fol_0 $&fol_1 $&fol_5"
echo "threshold_load_ua = $&threshold_load_ua"
.endc
.end
