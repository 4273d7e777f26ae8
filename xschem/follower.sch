v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower: output follower M21 with its mirror} -400 -900 0 0 0.4 0.4 {}
T {fol (up to 1 uA below about 100 uA of load) and a 0.4 uA floor from vbn set M20's current; M21 copies it 8 times at DC.} -400 -860 0 0 0.25 0.25 {}
T {Above the corner of RF and CF, M21's gate is held and VOUT sees 1/gm21, which lifts the output pole at light load.} -400 -830 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -760 0 1 {name=p1 lab=VOUT}
C {devices/iopin.sym} -400 -720 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -680 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -640 0 0 {name=p4 lab=fol}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=vbn}
T {NMOS mirror} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MF1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -590 0 1 {name=lMF1t sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} -20 -560 0 0 {name=lMF1g sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 20 -560 0 1 {name=lMF1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lMF1s sig_type=std_logic lab=VSS}
T {W=4 L=2: diode for fol, the same unit as the bias vbn diode} 90 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MF2
L=2
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=lMF2t sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -20 -420 0 0 {name=lMF2g sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 20 -420 0 1 {name=lMF2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -390 0 1 {name=lMF2s sig_type=std_logic lab=VSS}
T {W=1.2 L=2: 0.3 of fol, 0.3 uA into M20 at zero load} 90 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MF3
L=2
W=3.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -310 0 1 {name=lMF3t sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -20 -280 0 0 {name=lMF3g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -280 0 1 {name=lMF3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=lMF3s sig_type=std_logic lab=VSS}
T {W=3.2 L=2: floor of 0.4 uA from vbn (0.8 of the 0.5 uA vbn unit), keeps M21 at 3.2 uA or more} 90 -300 0 0 0.2 0.2 {}
T {PMOS pair on VOUT} 1000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -560 0 0 {name=M20
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=lM20t sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 980 -560 0 0 {name=lM20g sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=lM20b sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lM20s sig_type=std_logic lab=g}
T {lvt W=4 L=1: diode from VOUT, VSG 0.5 to 0.93 V over corners at 0.7 uA, so the sinks below keep 0.5 V or more; body on VOUT like M21} 1090 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=M21
L=1
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=lM21t sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 980 -420 0 0 {name=lM21g sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=lM21b sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=lM21s sig_type=std_logic lab=VSS}
T {8 units of M20: 3.2 to 5.6 uA source follower from VOUT to VSS} 1090 -440 0 0 0.2 0.2 {}
T {Gate low-pass} 2000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -560 0 0 {name=RF1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -590 0 1 {name=lRF1t sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2000 -530 0 1 {name=lRF1b sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1980 -560 0 0 {name=lRF1x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2120 -560 0 0 {name=RF2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 -590 0 1 {name=lRF2t sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=lRF2b sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2100 -560 0 0 {name=lRF2x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 -560 0 0 {name=RF3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -590 0 1 {name=lRF3t sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2240 -530 0 1 {name=lRF3b sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2220 -560 0 0 {name=lRF3x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 -560 0 0 {name=RF4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 -590 0 1 {name=lRF4t sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2360 -530 0 1 {name=lRF4b sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2340 -560 0 0 {name=lRF4x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2480 -560 0 0 {name=RF5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -590 0 1 {name=lRF5t sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2480 -530 0 1 {name=lRF5b sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 2460 -560 0 0 {name=lRF5x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -560 0 0 {name=RF6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -590 0 1 {name=lRF6t sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 2600 -530 0 1 {name=lRF6b sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 2580 -560 0 0 {name=lRF6x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 -560 0 0 {name=RF7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2720 -590 0 1 {name=lRF7t sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=lRF7b sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 2700 -560 0 0 {name=lRF7x sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2840 -560 0 0 {name=RF8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2840 -590 0 1 {name=lRF8t sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 2840 -530 0 1 {name=lRF8b sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 2820 -560 0 0 {name=lRF8x sig_type=std_logic lab=VSS}
T {8 x W=0.35 L=100 res_high_po, about 0.74 MOhm} 2000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -380 0 0 {name=CF
L=10
W=10
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=lCFt sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -380 0 0 {name=lCFg sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=lCFb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=lCFs sig_type=std_logic lab=VSS}
T {10 x W=10 L=10 nfet as a gate capacitor, about 8 pF at 0.6 V: corner near 25 kHz, below the 85 kHz UGF at zero load} 2090 -400 0 0 0.2 0.2 {}
T {Enable} 3200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -560 0 0 {name=MFE
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -590 0 1 {name=lMFEt sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3180 -560 0 0 {name=lMFEg sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3220 -560 0 1 {name=lMFEb sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=lMFEs sig_type=std_logic lab=gf}
T {holds M21's gate at VOUT while EN is low, so the filter starts from a known state; L=0.5 for low leakage} 3290 -580 0 0 0.2 0.2 {}
