v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_opamp: error amplifier of the reference core} -400 -1000 0 0 0.4 0.4 {}
T {Drives pg so that qa follows qb. INP takes qb and INM takes qa, so the loop through the qb branch is the negative one.} -400 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -860 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -820 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -780 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -700 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 -660 0 0 {name=p6 lab=INM}
C {devices/opin.sym} -400 -620 0 0 {name=p7 lab=OUT}
T {opamp} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=M3 W=2 L=20
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=lM3s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -640 0 0 {name=lM3g sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 -640 0 1 {name=lM3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -610 0 1 {name=lM3d sig_type=std_logic lab=d1}
T {lvt W=2 L=20: mirror load at the current density of the core mirror, so d1 sits at the VSG that PG has in the core and the pair sees equal drain voltages; lvt keeps d1 above the pair's sources on a supply ramp at -40 C} 90 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M4 W=2 L=20
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lM4s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=lM4g sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=lM4b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=lM4d sig_type=std_logic lab=OUT}
T {matched to M3} 90 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -360 0 0 {name=M1 W=12 L=12
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=lM1d sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 -360 0 0 {name=lM1g sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -360 0 1 {name=lM1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lM1s sig_type=std_logic lab=tail}
T {lvt W=12 L=12: 144 um2 a side, because the pair's offset adds straight to the 54 mV of VT ln 8 (about 8 mV on VREF a mV).} 90 -390 0 0 0.2 0.2 {}
T {With the inputs at VBE, lvt leaves M5 about 0.17 V at ff_hot and 105 C} 90 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M2 W=12 L=12
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=lM2d sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -220 0 0 {name=lM2g sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 20 -220 0 1 {name=lM2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -190 0 1 {name=lM2s sig_type=std_logic lab=tail}
T {matched to M1} 90 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M5 W=4 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=lM5d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -80 0 0 {name=lM5g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lM5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=lM5s sig_type=std_logic lab=ts}
T {W=4 L=2: one unit of the bias vbn diode, a 0.42 uA tail (tt)} 90 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M6 W=1 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM6d sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 60 0 0 {name=lM6g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 60 0 1 {name=lM6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=lM6s sig_type=std_logic lab=VSS}
T {W=1 L=0.5: tail switch, open while on is low, and wide enough to drop under 2 mV} 90 40 0 0 0.2 0.2 {}
