v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -970 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 -880 0 0 {name=p5 lab=SENSE}
C {devices/ipin.sym} -400 -850 0 0 {name=p6 lab=VTH}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=VOUT}
C {devices/ipin.sym} -400 -790 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 -760 0 0 {name=p9 lab=vbn}
C {devices/opin.sym} -400 -730 0 0 {name=p10 lab=aux}
C {devices/opin.sym} -400 -700 0 0 {name=p11 lab=fol}
T {sac: sense and control pair} -420 -1080 0 0 0.4 0.4 {}
T {EN and enb stay unused. With EN low vbp sits at VIN and vbn at 0 V,} -420 -650 0 0 0.2 0.2 {}
T {so the tail and the cascode bias are off without a switch.} -420 -630 0 0 0.2 0.2 {}
T {Cascode bias} 0 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -980 0 0 {name=M1
L=0.5
W=1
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
C {devices/lab_pin.sym} 20 -1010 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 -980 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l3 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -980 0 1 {name=l4 sig_type=std_logic lab=VOUT}
T {W=1 L=0.5: one VSG below VOUT, same unit as M3} 90 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -860 0 0 {name=M2
L=2
W=0.8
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
C {devices/lab_pin.sym} 20 -890 0 1 {name=l5 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -860 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W=0.8 L=2: 0.1 uA from vbn} 90 -880 0 0 0.25 0.25 {}
T {Sense cascode and resistor} 0 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=M3
L=0.5
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l9 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l11 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l12 sig_type=std_logic lab=SENSE}
T {20 x W=1 L=0.5: density of M1 at 2 uA, holds SENSE within 70 mV of VOUT up to 500 uA} 90 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=R1
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l13 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l14 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {7 x W=0.35 L=24 (24.8 kOhm): tap reads 0.17 V at 1 uA, so the pair balances near 200 uA of load} 90 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -480 0 0 {name=R2
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l16 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l17 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R3
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l19 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l20 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R4
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l22 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 0 -290 0 1 {name=l23 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=R5
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l25 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l26 sig_type=std_logic lab=rs5}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R6
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l28 sig_type=std_logic lab=rs5}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l29 sig_type=std_logic lab=rs6}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R7
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l31 sig_type=std_logic lab=rs6}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {Tail} 900 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -980 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 -1010 0 1 {name=l34 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 880 -980 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -980 0 1 {name=l37 sig_type=std_logic lab=VIN}
T {W=4 L=2: 0.5 uA, copy of the vbp diode} 990 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -860 0 0 {name=M5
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
C {devices/lab_pin.sym} 920 -890 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 880 -860 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -860 0 1 {name=l41 sig_type=std_logic lab=VIN}
T {second half of the 1 uA tail} 990 -880 0 0 0.25 0.25 {}
T {Degeneration} 900 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 -660 0 0 {name=R8
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -690 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l43 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {6 units on the VTH side: sets the slope of aux versus load} 990 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 -580 0 0 {name=R9
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l45 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l46 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=R10
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l48 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l49 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -420 0 0 {name=R11
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l51 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l52 sig_type=std_logic lab=ra4}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -340 0 0 {name=R12
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l54 sig_type=std_logic lab=ra4}
C {devices/lab_pin.sym} 900 -310 0 1 {name=l55 sig_type=std_logic lab=ra5}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -260 0 0 {name=R13
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l57 sig_type=std_logic lab=ra5}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l58 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -660 0 0 {name=R14
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -690 0 1 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l61 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {2 units on the tap side: keep aux near zero at zero load} 1790 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -580 0 0 {name=R15
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -610 0 1 {name=l63 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1700 -550 0 1 {name=l64 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1680 -580 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {Pair} 900 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6
L=0.35
W=40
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l66 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 880 0 0 0 {name=l67 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 920 30 0 1 {name=l68 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 920 0 0 1 {name=l69 sig_type=std_logic lab=sa}
T {W=40 L=0.35, body on source: low VSG leaves the tail 0.15 V at 1.6 V and -40 C} 990 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M7
L=0.35
W=40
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l70 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l71 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l72 sig_type=std_logic lab=fol}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l73 sig_type=std_logic lab=sf}
T {matches M6} 1790 -20 0 0 0.25 0.25 {}
