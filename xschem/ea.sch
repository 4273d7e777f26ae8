v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
N -400 0 -340 0 {lab=VIN}
C {lab_pin.sym} -340 0 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
N -400 40 -340 40 {lab=VSS}
C {lab_pin.sym} -340 40 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
N -400 80 -340 80 {lab=EN}
C {lab_pin.sym} -340 80 0 1 {name=l3 sig_type=std_logic lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
N -400 120 -340 120 {lab=enb}
C {lab_pin.sym} -340 120 0 1 {name=l4 sig_type=std_logic lab=enb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VREF}
N -400 160 -340 160 {lab=VREF}
C {lab_pin.sym} -340 160 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VFB}
N -400 200 -340 200 {lab=VFB}
C {lab_pin.sym} -340 200 0 1 {name=l6 sig_type=std_logic lab=VFB}
C {opin.sym} -400 240 0 1 {name=p7 lab=GATE}
N -400 240 -340 240 {lab=GATE}
C {lab_pin.sym} -340 240 0 1 {name=l7 sig_type=std_logic lab=GATE}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VOUT}
N -400 280 -340 280 {lab=VOUT}
C {lab_pin.sym} -340 280 0 1 {name=l8 sig_type=std_logic lab=VOUT}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
N -400 320 -340 320 {lab=vbn}
C {lab_pin.sym} -340 320 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {iopin.sym} -400 360 0 0 {name=p10 lab=aux}
N -400 360 -340 360 {lab=aux}
C {lab_pin.sym} -340 360 0 1 {name=l10 sig_type=std_logic lab=aux}
T {input pair} 0 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1
W=20
L=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 30 20 0 {lab=d1}
C {lab_pin.sym} 20 0 1 0 {name=l11 sig_type=std_logic lab=d1}
N 20 90 20 120 {lab=tail}
C {lab_pin.sym} 20 120 3 0 {name=l12 sig_type=std_logic lab=tail}
N 20 60 60 60 {lab=VSS}
C {lab_pin.sym} 60 60 0 1 {name=l13 sig_type=std_logic lab=VSS}
N -20 60 -60 60 {lab=VFB}
C {lab_pin.sym} -60 60 0 0 {name=l14 sig_type=std_logic lab=VFB}
T {W=20 L=5: about 100 um2 for 1.5 mV sigma, weak inversion keeps VFB load small} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=M2
W=20
L=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 30 420 0 {lab=d2}
C {lab_pin.sym} 420 0 1 0 {name=l15 sig_type=std_logic lab=d2}
N 420 90 420 120 {lab=tail}
C {lab_pin.sym} 420 120 3 0 {name=l16 sig_type=std_logic lab=tail}
N 420 60 460 60 {lab=VSS}
C {lab_pin.sym} 460 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 380 60 340 60 {lab=VREF}
C {lab_pin.sym} 340 60 0 0 {name=l18 sig_type=std_logic lab=VREF}
T {matched to M1} 360 150 0 0 0.2 0.2 {}
T {pair loads} 0 240 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=M3
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 330 20 300 {lab=VIN}
C {lab_pin.sym} 20 300 1 0 {name=l19 sig_type=std_logic lab=VIN}
N 20 390 20 420 {lab=d1}
C {lab_pin.sym} 20 420 3 0 {name=l20 sig_type=std_logic lab=d1}
N 20 360 60 360 {lab=VIN}
C {lab_pin.sym} 60 360 0 1 {name=l21 sig_type=std_logic lab=VIN}
N -20 360 -60 360 {lab=d1}
C {lab_pin.sym} -60 360 0 0 {name=l22 sig_type=std_logic lab=d1}
T {lvt W=4 L=2: diode for 0.05 to 1.1 uA; low VT and wide, so that at ss_cold with the full tail VSG leaves the input pair in saturation at VIN = 1.6 V} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=M4
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 330 420 300 {lab=VIN}
C {lab_pin.sym} 420 300 1 0 {name=l23 sig_type=std_logic lab=VIN}
N 420 390 420 420 {lab=d2}
C {lab_pin.sym} 420 420 3 0 {name=l24 sig_type=std_logic lab=d2}
N 420 360 460 360 {lab=VIN}
C {lab_pin.sym} 460 360 0 1 {name=l25 sig_type=std_logic lab=VIN}
N 380 360 340 360 {lab=d2}
C {lab_pin.sym} 340 360 0 0 {name=l26 sig_type=std_logic lab=d2}
T {matched to M3} 360 450 0 0 0.2 0.2 {}
T {push-pull output, B = 2} 0 540 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M5A
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 630 20 600 {lab=VIN}
C {lab_pin.sym} 20 600 1 0 {name=l27 sig_type=std_logic lab=VIN}
N 20 690 20 720 {lab=GATE}
C {lab_pin.sym} 20 720 3 0 {name=l28 sig_type=std_logic lab=GATE}
N 20 660 60 660 {lab=VIN}
C {lab_pin.sym} 60 660 0 1 {name=l29 sig_type=std_logic lab=VIN}
N -20 660 -60 660 {lab=d1}
C {lab_pin.sym} -60 660 0 0 {name=l30 sig_type=std_logic lab=d1}
T {two units of M3: source into GATE} -40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 660 0 0 {name=M5B
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 630 420 600 {lab=VIN}
C {lab_pin.sym} 420 600 1 0 {name=l31 sig_type=std_logic lab=VIN}
N 420 690 420 720 {lab=GATE}
C {lab_pin.sym} 420 720 3 0 {name=l32 sig_type=std_logic lab=GATE}
N 420 660 460 660 {lab=VIN}
C {lab_pin.sym} 460 660 0 1 {name=l33 sig_type=std_logic lab=VIN}
N 380 660 340 660 {lab=d1}
C {lab_pin.sym} 340 660 0 0 {name=l34 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 660 0 0 {name=M6A
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 630 820 600 {lab=VIN}
C {lab_pin.sym} 820 600 1 0 {name=l35 sig_type=std_logic lab=VIN}
N 820 690 820 720 {lab=n3}
C {lab_pin.sym} 820 720 3 0 {name=l36 sig_type=std_logic lab=n3}
N 820 660 860 660 {lab=VIN}
C {lab_pin.sym} 860 660 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 780 660 740 660 {lab=d2}
C {lab_pin.sym} 740 660 0 0 {name=l38 sig_type=std_logic lab=d2}
T {two units of M4} 760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 660 0 0 {name=M6B
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 630 1220 600 {lab=VIN}
C {lab_pin.sym} 1220 600 1 0 {name=l39 sig_type=std_logic lab=VIN}
N 1220 690 1220 720 {lab=n3}
C {lab_pin.sym} 1220 720 3 0 {name=l40 sig_type=std_logic lab=n3}
N 1220 660 1260 660 {lab=VIN}
C {lab_pin.sym} 1260 660 0 1 {name=l41 sig_type=std_logic lab=VIN}
N 1180 660 1140 660 {lab=d2}
C {lab_pin.sym} 1140 660 0 0 {name=l42 sig_type=std_logic lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M7A
W=1
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 630 1620 600 {lab=n3}
C {lab_pin.sym} 1620 600 1 0 {name=l43 sig_type=std_logic lab=n3}
N 1620 690 1620 720 {lab=VSS}
C {lab_pin.sym} 1620 720 3 0 {name=l44 sig_type=std_logic lab=VSS}
N 1620 660 1660 660 {lab=VSS}
C {lab_pin.sym} 1660 660 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1580 660 1540 660 {lab=n3}
C {lab_pin.sym} 1540 660 0 0 {name=l46 sig_type=std_logic lab=n3}
T {W=1 L=2: diode, two units carry 0.1 uA} 1560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=M7B
W=1
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 630 2020 600 {lab=n3}
C {lab_pin.sym} 2020 600 1 0 {name=l47 sig_type=std_logic lab=n3}
N 2020 690 2020 720 {lab=VSS}
C {lab_pin.sym} 2020 720 3 0 {name=l48 sig_type=std_logic lab=VSS}
N 2020 660 2060 660 {lab=VSS}
C {lab_pin.sym} 2060 660 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1980 660 1940 660 {lab=n3}
C {lab_pin.sym} 1940 660 0 0 {name=l50 sig_type=std_logic lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=M8
W=1
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 630 2420 600 {lab=GATE}
C {lab_pin.sym} 2420 600 1 0 {name=l51 sig_type=std_logic lab=GATE}
N 2420 690 2420 720 {lab=VSS}
C {lab_pin.sym} 2420 720 3 0 {name=l52 sig_type=std_logic lab=VSS}
N 2420 660 2460 660 {lab=VSS}
C {lab_pin.sym} 2460 660 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 2380 660 2340 660 {lab=n3}
C {lab_pin.sym} 2340 660 0 0 {name=l54 sig_type=std_logic lab=n3}
T {one unit: half the sink, M17 carries the other half through M16} 2360 750 0 0 0.2 0.2 {}
T {tails} 0 840 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M9
W=0.8
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 930 20 900 {lab=tail}
C {lab_pin.sym} 20 900 1 0 {name=l55 sig_type=std_logic lab=tail}
N 20 990 20 1020 {lab=VSS}
C {lab_pin.sym} 20 1020 3 0 {name=l56 sig_type=std_logic lab=VSS}
N 20 960 60 960 {lab=VSS}
C {lab_pin.sym} 60 960 0 1 {name=l57 sig_type=std_logic lab=VSS}
N -20 960 -60 960 {lab=vbn}
C {lab_pin.sym} -60 960 0 0 {name=l58 sig_type=std_logic lab=vbn}
T {W=0.8 L=2: fixed 0.1 uA from vbn} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M10
W=2
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 930 420 900 {lab=aux}
C {lab_pin.sym} 420 900 1 0 {name=l59 sig_type=std_logic lab=aux}
N 420 990 420 1020 {lab=VSS}
C {lab_pin.sym} 420 1020 3 0 {name=l60 sig_type=std_logic lab=VSS}
N 420 960 460 960 {lab=VSS}
C {lab_pin.sym} 460 960 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 380 960 340 960 {lab=aux}
C {lab_pin.sym} 340 960 0 0 {name=l62 sig_type=std_logic lab=aux}
T {aux diode} 360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M11A
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 930 820 900 {lab=tail}
C {lab_pin.sym} 820 900 1 0 {name=l63 sig_type=std_logic lab=tail}
N 820 990 820 1020 {lab=VSS}
C {lab_pin.sym} 820 1020 3 0 {name=l64 sig_type=std_logic lab=VSS}
N 820 960 860 960 {lab=VSS}
C {lab_pin.sym} 860 960 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 780 960 740 960 {lab=aux}
C {lab_pin.sym} 740 960 0 0 {name=l66 sig_type=std_logic lab=aux}
T {W=4 each, four units of M10: 4 uA tail from 1 uA aux, for the UGF and supply rejection at 5 mA} 760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M11B
W=4
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 930 1220 900 {lab=tail}
C {lab_pin.sym} 1220 900 1 0 {name=l67 sig_type=std_logic lab=tail}
N 1220 990 1220 1020 {lab=VSS}
C {lab_pin.sym} 1220 1020 3 0 {name=l68 sig_type=std_logic lab=VSS}
N 1220 960 1260 960 {lab=VSS}
C {lab_pin.sym} 1260 960 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1180 960 1140 960 {lab=aux}
C {lab_pin.sym} 1140 960 0 0 {name=l70 sig_type=std_logic lab=aux}
T {fast undershoot path} 0 1140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M16
W=10
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 1230 20 1200 {lab=GATE}
C {lab_pin.sym} 20 1200 1 0 {name=l71 sig_type=std_logic lab=GATE}
N 20 1290 20 1320 {lab=sf}
C {lab_pin.sym} 20 1320 3 0 {name=l72 sig_type=std_logic lab=sf}
N 20 1260 60 1260 {lab=VSS}
C {lab_pin.sym} 60 1260 0 1 {name=l73 sig_type=std_logic lab=VSS}
N -20 1260 -60 1260 {lab=n3}
C {lab_pin.sym} -60 1260 0 0 {name=l74 sig_type=std_logic lab=n3}
T {W=10 L=0.5: common gate on n3, wide and short so sf sits about 0.15 V above M17's source at any tail} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=M17
W=1
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 1230 420 1200 {lab=sf}
C {lab_pin.sym} 420 1200 1 0 {name=l75 sig_type=std_logic lab=sf}
N 420 1290 420 1320 {lab=VSS}
C {lab_pin.sym} 420 1320 3 0 {name=l76 sig_type=std_logic lab=VSS}
N 420 1260 460 1260 {lab=VSS}
C {lab_pin.sym} 460 1260 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 380 1260 340 1260 {lab=n3}
C {lab_pin.sym} 340 1260 0 0 {name=l78 sig_type=std_logic lab=n3}
T {one unit of M7: the idle current of M16 is part of the output sink, so it adds no offset} 360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1260 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 800 1230 800 1200 {lab=sf}
C {lab_pin.sym} 800 1200 1 0 {name=l79 sig_type=std_logic lab=sf}
N 800 1290 800 1320 {lab=VOUT}
C {lab_pin.sym} 800 1320 3 0 {name=l80 sig_type=std_logic lab=VOUT}
T {31 x 31 um, about 1.9 pF: couples a fast VOUT fall into the source of M16; larger C2 adds to Cc in the loop and rang (doc/notes/undershoot.md)} 760 1350 0 0 0.2 0.2 {}
T {compensation} 0 1440 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 0 1530 0 1500 {lab=GATE}
C {lab_pin.sym} 0 1500 1 0 {name=l81 sig_type=std_logic lab=GATE}
N 0 1590 0 1620 {lab=VOUT}
C {lab_pin.sym} 0 1620 3 0 {name=l82 sig_type=std_logic lab=VOUT}
T {Cc about 4 pF, bottom plate on VOUT} -40 1650 0 0 0.2 0.2 {}
T {enable switches} 0 1740 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1860 0 0 {name=M12
W=1
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 1830 20 1800 {lab=VIN}
C {lab_pin.sym} 20 1800 1 0 {name=l83 sig_type=std_logic lab=VIN}
N 20 1890 20 1920 {lab=GATE}
C {lab_pin.sym} 20 1920 3 0 {name=l84 sig_type=std_logic lab=GATE}
N 20 1860 60 1860 {lab=VIN}
C {lab_pin.sym} 60 1860 0 1 {name=l85 sig_type=std_logic lab=VIN}
N -20 1860 -60 1860 {lab=EN}
C {lab_pin.sym} -60 1860 0 0 {name=l86 sig_type=std_logic lab=EN}
T {holds GATE at VIN, L=0.5 for low leakage when off} -40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1860 0 0 {name=M14
W=0.5
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 1830 420 1800 {lab=VIN}
C {lab_pin.sym} 420 1800 1 0 {name=l87 sig_type=std_logic lab=VIN}
N 420 1890 420 1920 {lab=d1}
C {lab_pin.sym} 420 1920 3 0 {name=l88 sig_type=std_logic lab=d1}
N 420 1860 460 1860 {lab=VIN}
C {lab_pin.sym} 460 1860 0 1 {name=l89 sig_type=std_logic lab=VIN}
N 380 1860 340 1860 {lab=EN}
C {lab_pin.sym} 340 1860 0 0 {name=l90 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 800 1860 0 0 {name=M15
W=0.5
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 1830 820 1800 {lab=VIN}
C {lab_pin.sym} 820 1800 1 0 {name=l91 sig_type=std_logic lab=VIN}
N 820 1890 820 1920 {lab=d2}
C {lab_pin.sym} 820 1920 3 0 {name=l92 sig_type=std_logic lab=d2}
N 820 1860 860 1860 {lab=VIN}
C {lab_pin.sym} 860 1860 0 1 {name=l93 sig_type=std_logic lab=VIN}
N 780 1860 740 1860 {lab=EN}
C {lab_pin.sym} 740 1860 0 0 {name=l94 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1860 0 0 {name=M13
W=0.5
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 1830 1220 1800 {lab=n3}
C {lab_pin.sym} 1220 1800 1 0 {name=l95 sig_type=std_logic lab=n3}
N 1220 1890 1220 1920 {lab=VSS}
C {lab_pin.sym} 1220 1920 3 0 {name=l96 sig_type=std_logic lab=VSS}
N 1220 1860 1260 1860 {lab=VSS}
C {lab_pin.sym} 1260 1860 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1180 1860 1140 1860 {lab=enb}
C {lab_pin.sym} 1140 1860 0 0 {name=l98 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1860 0 0 {name=M18
W=0.5
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 1830 1620 1800 {lab=sf}
C {lab_pin.sym} 1620 1800 1 0 {name=l99 sig_type=std_logic lab=sf}
N 1620 1890 1620 1920 {lab=VSS}
C {lab_pin.sym} 1620 1920 3 0 {name=l100 sig_type=std_logic lab=VSS}
N 1620 1860 1660 1860 {lab=VSS}
C {lab_pin.sym} 1660 1860 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 1580 1860 1540 1860 {lab=enb}
C {lab_pin.sym} 1540 1860 0 0 {name=l102 sig_type=std_logic lab=enb}
T {clamps sf while VOUT falls at turn-off} 1560 1950 0 0 0.2 0.2 {}
T {droop boost} 0 2040 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MB1
W=1.6
L=4
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 2130 20 2100 {lab=pg}
C {lab_pin.sym} 20 2100 1 0 {name=l103 sig_type=std_logic lab=pg}
N 20 2190 20 2220 {lab=VSS}
C {lab_pin.sym} 20 2220 3 0 {name=l104 sig_type=std_logic lab=VSS}
N 20 2160 60 2160 {lab=VSS}
C {lab_pin.sym} 60 2160 0 1 {name=l105 sig_type=std_logic lab=VSS}
N -20 2160 -60 2160 {lab=vbn}
C {lab_pin.sym} -60 2160 0 0 {name=l106 sig_type=std_logic lab=vbn}
T {W/L of M9 at four times its area, for matching to MB4; two units give 0.2 uA into the detector diode, enough to drain pg within about 40 us after wake-up has pushed it above VIN (ss_cold)} -40 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2160 0 0 {name=MB2
W=4
L=2
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 2130 420 2100 {lab=VIN}
C {lab_pin.sym} 420 2100 1 0 {name=l107 sig_type=std_logic lab=VIN}
N 420 2190 420 2220 {lab=pg}
C {lab_pin.sym} 420 2220 3 0 {name=l108 sig_type=std_logic lab=pg}
N 420 2160 460 2160 {lab=VIN}
C {lab_pin.sym} 460 2160 0 1 {name=l109 sig_type=std_logic lab=VIN}
N 380 2160 340 2160 {lab=pg}
C {lab_pin.sym} 340 2160 0 0 {name=l110 sig_type=std_logic lab=pg}
T {detector diode, two units: 0.1 uA each keeps them in weak inversion, so MB3 grows e-fold per 35 mV of droop; L=2 for low DIBL against MB3} 360 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2160 0 0 {name=MB3
W=4
L=2
nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 2130 820 2100 {lab=VIN}
C {lab_pin.sym} 820 2100 1 0 {name=l111 sig_type=std_logic lab=VIN}
N 820 2190 820 2220 {lab=bx}
C {lab_pin.sym} 820 2220 3 0 {name=l112 sig_type=std_logic lab=bx}
N 820 2160 860 2160 {lab=VIN}
C {lab_pin.sym} 860 2160 0 1 {name=l113 sig_type=std_logic lab=VIN}
N 780 2160 740 2160 {lab=pg}
C {lab_pin.sym} 740 2160 0 0 {name=l114 sig_type=std_logic lab=pg}
T {five units of MB2 at its VSG: 0.5 uA at rest} 760 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MB4
W=16
L=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 2130 1220 2100 {lab=bx}
C {lab_pin.sym} 1220 2100 1 0 {name=l115 sig_type=std_logic lab=bx}
N 1220 2190 1220 2220 {lab=VSS}
C {lab_pin.sym} 1220 2220 3 0 {name=l116 sig_type=std_logic lab=VSS}
N 1220 2160 1260 2160 {lab=VSS}
C {lab_pin.sym} 1260 2160 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 1180 2160 1140 2160 {lab=vbn}
C {lab_pin.sym} 1140 2160 0 0 {name=l118 sig_type=std_logic lab=vbn}
T {dead zone: ten MB1-sized units sink 1 uA, twice what MB3 gives at rest, so MB5 and MB6 stay off under mismatch at ff_hot and the loop does not see the boost} 1160 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=MB5
W=1
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 2130 1620 2100 {lab=bx}
C {lab_pin.sym} 1620 2100 1 0 {name=l119 sig_type=std_logic lab=bx}
N 1620 2190 1620 2220 {lab=VSS}
C {lab_pin.sym} 1620 2220 3 0 {name=l120 sig_type=std_logic lab=VSS}
N 1620 2160 1660 2160 {lab=VSS}
C {lab_pin.sym} 1660 2160 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 1580 2160 1540 2160 {lab=bx}
C {lab_pin.sym} 1540 2160 0 0 {name=l122 sig_type=std_logic lab=bx}
T {mirror diode for MB3's current above the dead zone; small and short so that bx rises within tens of ns} 1560 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2160 0 0 {name=MB6
W=1
L=0.5
nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 2130 2020 2100 {lab=GATE}
C {lab_pin.sym} 2020 2100 1 0 {name=l123 sig_type=std_logic lab=GATE}
N 2020 2190 2020 2220 {lab=VSS}
C {lab_pin.sym} 2020 2220 3 0 {name=l124 sig_type=std_logic lab=VSS}
N 2020 2160 2060 2160 {lab=VSS}
C {lab_pin.sym} 2060 2160 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 1980 2160 1940 2160 {lab=bx}
C {lab_pin.sym} 1940 2160 0 0 {name=l126 sig_type=std_logic lab=bx}
T {16 units of MB5: pulls GATE down with tens of uA while VOUT droops} 1960 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2160 0 0 {name=MB7
W=0.5
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 2130 2420 2100 {lab=bx}
C {lab_pin.sym} 2420 2100 1 0 {name=l127 sig_type=std_logic lab=bx}
N 2420 2190 2420 2220 {lab=VSS}
C {lab_pin.sym} 2420 2220 3 0 {name=l128 sig_type=std_logic lab=VSS}
N 2420 2160 2460 2160 {lab=VSS}
C {lab_pin.sym} 2460 2160 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 2380 2160 2340 2160 {lab=enb}
C {lab_pin.sym} 2340 2160 0 0 {name=l130 sig_type=std_logic lab=enb}
T {holds MB6 off when disabled} 2360 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2460 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=2 spiceprefix=X}
N 0 2430 0 2400 {lab=pg}
C {lab_pin.sym} 0 2400 1 0 {name=l131 sig_type=std_logic lab=pg}
N 0 2490 0 2520 {lab=VOUT}
C {lab_pin.sym} 0 2520 3 0 {name=l132 sig_type=std_logic lab=VOUT}
T {about 3.9 pF: couples a fast VOUT fall into pg; with MB2 it holds pg for about 0.6 us (tt), longer than the droop; bottom plate on VOUT} -40 2550 0 0 0.2 0.2 {}
