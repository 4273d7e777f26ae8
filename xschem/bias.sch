v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up and enable} -400 -1000 0 0 0.4 0.4 {}
T {I = UT ln K / R in weak inversion with K = 4; 0.48 uA a branch at tt, 27 C, 1.8 V (R about 100 kOhm, moderate inversion)} -400 -960 0 0 0.25 0.25 {}
T {vbn: nfet diode W=4 L=2 at 0.5 uA. vbp: pfet diode W=4 L=2 at 0.5 uA. Users copy them with units of the same L.} -400 -930 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -860 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -820 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -780 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -740 0 0 {name=p4 lab=enb}
C {devices/opin.sym} -400 -700 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -660 0 0 {name=p6 lab=vbp}
T {Core} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l4 sig_type=std_logic lab=vbp}
T {W=4 L=2: vbp diode, the unit the sac tail copies; L=2 for output resistance and matching} 90 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l8 sig_type=std_logic lab=vbn}
T {matches MP2: equal branch currents} 90 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W=4 L=2: vbn diode, weak to moderate inversion at 0.5 uA; the unit the ea, sac and follower copy} 90 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN2
L=2
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l16 sig_type=std_logic lab=rs}
T {4 units of MN1: K = 4, bulk on VSS} 90 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l17 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 0 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {W=0.35 L=110, about 100 kOhm: 50 mV at 0.5 uA in simulation (tt), above UT ln 4 because the pair sits in moderate inversion} 90 -20 0 0 0.2 0.2 {}
T {Enable} 1200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MI1
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l21 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l22 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l23 sig_type=std_logic lab=enb}
T {inverter for enb; L=0.5 for low leakage, it drives only switch gates} 1290 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MI2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l24 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {inverter pull-down, minimum width} 1290 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MO1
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
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l28 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l29 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l30 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l31 sig_type=std_logic lab=vbp}
T {holds vbp at VIN while EN is low, so every pfet copy is off} 1290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MO2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {holds vbn at VSS while EN is low, so every nfet copy is off} 1290 -160 0 0 0.2 0.2 {}
T {Start-up} 2400 -640 0 0 0.3 0.3 {}
T {sx is high only while vbn is low, that is while the core carries no current} 2400 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 0 0 {name=MS0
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
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l39 sig_type=std_logic lab=sp}
T {cuts the sensing pull-up while EN is low} 2490 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -420 0 0 {name=MS1A
L=6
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
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l40a sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l40b sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l40c sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l40d sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -420 0 0 {name=MS1B
L=6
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
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l41a sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2680 -420 0 0 {name=l41b sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l41c sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l41d sig_type=std_logic lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -420 0 0 {name=MS1C
L=6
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
C {devices/lab_pin.sym} 3020 -450 0 1 {name=l42a sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l42b sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3020 -420 0 1 {name=l42c sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3020 -390 0 1 {name=l42d sig_type=std_logic lab=sx}
T {three W=0.42 L=6 in series: weak pull-up, far below MS2's 0.5 uA, so sx falls once the core runs; L=6 stays in a bin whose ss model loads (L=20 does not)} 2490 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -280 0 0 {name=MS2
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
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l44 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {copy of MN1: pulls sx down with the core current} 2490 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -140 0 0 {name=MS3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l48 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2380 -140 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2420 -140 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -110 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {holds sx low while EN is low} 2490 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MSTART
L=1
W=0.42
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l53 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {the start-up device: pulls vbp down while sx is high, L=1 keeps its off leakage small} 2490 -20 0 0 0.2 0.2 {}
