v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} 0 -280 0 0 0.5 0.5 {}
T {Four equal units, so the 3/4 and 1/4 taps hold at every corner} 0 -240 0 0 0.3 0.3 {}
T {W=0.69 L=317: 150 kOhm a unit, 2 uA at 1.2 V} 140 -20 0 0 0.3 0.3 {}
T {W=0.69 rather than 0.35 halves the unit mismatch} 140 20 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -180 0 1 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -140 0 1 {name=p2 lab=VFB}
C {devices/iopin.sym} -200 -100 0 1 {name=p3 lab=VTH}
C {devices/iopin.sym} -200 -60 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1
W=0.69
L=317
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R2
W=0.69
L=317
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R3
W=0.69
L=317
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R4
W=0.69
L=317
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l2 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 0 90 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {Cff: W=L=22, about 1 pF across R1, cancels the pole of the divider with the ea input} 140 -220 0 0 0.3 0.3 {}
T {capacitance near the unity-gain frequency. Top plate on VFB, bottom plate on VOUT} 140 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -120 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 300 -150 300 -170 {lab=VFB}
C {devices/lab_pin.sym} 300 -170 1 0 {name=l10 sig_type=std_logic lab=VFB}
N 300 -90 300 -70 {lab=VOUT}
C {devices/lab_pin.sym} 300 -70 3 0 {name=l11 sig_type=std_logic lab=VOUT}
