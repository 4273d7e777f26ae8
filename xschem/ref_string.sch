v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_string: string with trim, filter, precharge and mode switch} -400 -1000 0 0 0.4 0.4 {}
T {The copy of the core current from MP3 sets vs across RB and the trim segments, about 0.9 V at tt at the middle code.} -400 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -860 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -820 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -780 0 0 {name=p3 lab=conn}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=TRIM4}
C {devices/ipin.sym} -400 -700 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -400 -660 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -400 -580 0 0 {name=p8 lab=TRIM0}
C {devices/ipin.sym} -400 -540 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 -500 0 0 {name=p10 lab=vs}
C {devices/ipin.sym} -400 -460 0 0 {name=p11 lab=pre}
C {devices/ipin.sym} -400 -420 0 0 {name=p12 lab=preb}
C {devices/ipin.sym} -400 -380 0 0 {name=p13 lab=bufon}
C {devices/ipin.sym} -400 -340 0 0 {name=p14 lab=bufonb}
C {devices/iopin.sym} -400 -300 0 1 {name=p15 lab=VREF}
T {string and trim} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -640 2 0 {name=RB
W=0.35
L=1442
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -670 0 1 {name=lRBm sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 -610 0 1 {name=lRBp sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 20 -640 0 1 {name=lRBb sig_type=std_logic lab=VSS}
T {W=0.35 L=1442, 1.44 MOhm: the base of the string, sized for about 0.902 V at the middle code (tt), the trim's aim at 27 C} 90 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 2 0 {name=R4
W=0.35
L=86.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=lR4m sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 0 -470 0 1 {name=lR4p sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 20 -500 0 1 {name=lR4b sig_type=std_logic lab=VSS}
T {trim segments 16, 8, 4, 2 and 1 times 5.4 um, at the grounded end.} 90 -520 0 0 0.2 0.2 {}
T {Note that they are binary in length only, because each also carries about 1 kOhm of end resistance.} 90 -500 0 0 0.2 0.2 {}
T {In simulation (tt) a step is 3.5 mV, the step from code 15 to 16 only 2.3 mV, and codes 0 to 31 span 0.849 to 0.950 V} 90 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -360 2 0 {name=R3
W=0.35
L=43.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -390 0 1 {name=lR3m sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 0 -330 0 1 {name=lR3p sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 20 -360 0 1 {name=lR3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -220 2 0 {name=R2
W=0.35
L=21.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -250 0 1 {name=lR2m sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 0 -190 0 1 {name=lR2p sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 -220 0 1 {name=lR2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -80 2 0 {name=R1
W=0.35
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -110 0 1 {name=lR1m sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 0 -50 0 1 {name=lR1p sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lR1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 60 2 0 {name=R0
W=0.35
L=5.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 30 0 1 {name=lR0m sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 0 90 0 1 {name=lR0p sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=lR0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -640 0 0 {name=S4 W=2 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=lS4d sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1580 -640 0 0 {name=lS4g sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1620 -640 0 1 {name=lS4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -610 0 1 {name=lS4s sig_type=std_logic lab=t4}
T {W=2 L=0.15: about 0.3 kOhm on (tt), a twentieth of R0.} 1690 -660 0 0 0.2 0.2 {}
T {The sources sit within a few mV of VSS, so every gate sees nearly the full VIN} 1690 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=S3 W=2 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=lS3d sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=lS3g sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=lS3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=lS3s sig_type=std_logic lab=t3}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -360 0 0 {name=S2 W=2 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=lS2d sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=lS2g sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=lS2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lS2s sig_type=std_logic lab=t2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -220 0 0 {name=S1 W=2 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=lS1d sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=lS1g sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=lS1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=lS1s sig_type=std_logic lab=t1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=S0 W=2 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=lS0d sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=lS0g sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=lS0b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=lS0s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -640 0 0 {name=I4p W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -670 0 1 {name=lI4ps sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 -640 0 0 {name=lI4pg sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 3220 -640 0 1 {name=lI4pb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 -610 0 1 {name=lI4pd sig_type=std_logic lab=g4}
T {W=0.42 L=0.5: logic inverters. A high TRIM bit opens its switch and adds the segment, so VREF rises with the code} 3290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -500 0 0 {name=I4n W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=lI4nd sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=lI4ng sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=lI4nb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=lI4ns sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -360 0 0 {name=I3p W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -390 0 1 {name=lI3ps sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 -360 0 0 {name=lI3pg sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3220 -360 0 1 {name=lI3pb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=lI3pd sig_type=std_logic lab=g3}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -220 0 0 {name=I3n W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=lI3nd sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 3180 -220 0 0 {name=lI3ng sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3220 -220 0 1 {name=lI3nb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -190 0 1 {name=lI3ns sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -80 0 0 {name=I2p W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -110 0 1 {name=lI2ps sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=lI2pg sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=lI2pb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=lI2pd sig_type=std_logic lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 3200 60 0 0 {name=I2n W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 1 {name=lI2nd sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3180 60 0 0 {name=lI2ng sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 3220 60 0 1 {name=lI2nb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 90 0 1 {name=lI2ns sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=I1p W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=lI1ps sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 200 0 0 {name=lI1pg sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 3220 200 0 1 {name=lI1pb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 230 0 1 {name=lI1pd sig_type=std_logic lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 3200 340 0 0 {name=I1n W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 310 0 1 {name=lI1nd sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 3180 340 0 0 {name=lI1ng sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 3220 340 0 1 {name=lI1nb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 370 0 1 {name=lI1ns sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 480 0 0 {name=I0p W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 450 0 1 {name=lI0ps sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 480 0 0 {name=lI0pg sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 3220 480 0 1 {name=lI0pb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 510 0 1 {name=lI0pd sig_type=std_logic lab=g0}
C {sky130_fd_pr/nfet_01v8.sym} 3200 620 0 0 {name=I0n W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 590 0 1 {name=lI0nd sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 3180 620 0 0 {name=lI0ng sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 3220 620 0 1 {name=lI0nb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 650 0 1 {name=lI0ns sig_type=std_logic lab=VSS}
T {filter} 5200 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5200 -640 2 0 {name=RF
W=0.35
L=6000
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5200 -670 0 1 {name=lRFm sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 5200 -610 0 1 {name=lRFp sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 5220 -640 0 1 {name=lRFb sig_type=std_logic lab=VSS}
T {W=0.35 L=6000, 6.0 MOhm between vs and vf} 5290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -500 0 0 {name=CF1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -530 0 1 {name=lCF1t sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 5200 -470 0 1 {name=lCF1b sig_type=std_logic lab=VSS}
T {five 32 x 32 um MIMs of 2.07 pF, 10.3 pF in all: with RF and the string about 77 us, 2 kHz} 5290 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -360 0 0 {name=CF2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -390 0 1 {name=lCF2t sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 5200 -330 0 1 {name=lCF2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -220 0 0 {name=CF3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -250 0 1 {name=lCF3t sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 5200 -190 0 1 {name=lCF3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -80 0 0 {name=CF4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -110 0 1 {name=lCF4t sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 5200 -50 0 1 {name=lCF4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 60 0 0 {name=CF5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 30 0 1 {name=lCF5t sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 5200 90 0 1 {name=lCF5b sig_type=std_logic lab=VSS}
T {mode switch} 6400 -760 0 0 0.3 0.3 {}
T {closed by conn: REFSEL and EN high and the short timer run, so that vf is precharged before it meets VREF} 6400 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -640 0 0 {name=MI1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -670 0 1 {name=lMI1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6380 -640 0 0 {name=lMI1g sig_type=std_logic lab=conn}
C {devices/lab_pin.sym} 6420 -640 0 1 {name=lMI1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6420 -610 0 1 {name=lMI1d sig_type=std_logic lab=rsb}
T {W=0.42 L=0.5: inverter for the PMOS half} 6490 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -500 0 0 {name=MI2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -530 0 1 {name=lMI2d sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 6380 -500 0 0 {name=lMI2g sig_type=std_logic lab=conn}
C {devices/lab_pin.sym} 6420 -500 0 1 {name=lMI2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -470 0 1 {name=lMI2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 -360 0 0 {name=M1 W=1 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 -390 0 1 {name=lM1d sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 6380 -360 0 0 {name=lM1g sig_type=std_logic lab=conn}
C {devices/lab_pin.sym} 6420 -360 0 1 {name=lM1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -330 0 1 {name=lM1s sig_type=std_logic lab=VREF}
T {lvt W=1 L=0.15: the half that conducts at VREF near 0.9 V; in series with RF, so its resistance does not matter} 6490 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -220 0 0 {name=M2 W=1 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -250 0 1 {name=lM2s sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 6380 -220 0 0 {name=lM2g sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 6420 -220 0 1 {name=lM2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6420 -190 0 1 {name=lM2d sig_type=std_logic lab=vf}
T {W=1 L=0.15: pfet half of the switch, near its threshold at 0.85 V (VSG 0.85 V against 0.89 V at tt)} 6490 -240 0 0 0.2 0.2 {}
T {precharge buffer} 8000 -760 0 0 0.3 0.3 {}
T {follows vs while bufon is high, and drives vf through P1 and P2 while pre is high} 8000 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 -640 0 0 {name=B1 W=20 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -670 0 1 {name=lB1d sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 7980 -640 0 0 {name=lB1g sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 8020 -640 0 1 {name=lB1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 -610 0 1 {name=lB1s sig_type=std_logic lab=bt}
T {lvt W=20 L=2, 40 um2 a side, wired as a unity-gain follower (B2 takes bo back).} 8090 -660 0 0 0.2 0.2 {}
T {vf ends the precharge within a few mV of vs; the rest decays with RF, the string and CF} 8090 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 -500 0 0 {name=B2 W=20 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -530 0 1 {name=lB2d sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 7980 -500 0 0 {name=lB2g sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 8020 -500 0 1 {name=lB2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 -470 0 1 {name=lB2s sig_type=std_logic lab=bt}
T {matched to B1} 8090 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 -360 0 0 {name=B3 W=16 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -390 0 1 {name=lB3s sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 7980 -360 0 0 {name=lB3g sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 8020 -360 0 1 {name=lB3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 -330 0 1 {name=lB3d sig_type=std_logic lab=bd}
T {lvt W=16 L=8: mirror load. L=8 keeps the follower offset low with B4 at up to 0.5 V more drain voltage than B3: VREF 0.6, -2.5 and 2.8 mV from vs at the end of the window (tt, ss_cold, ff_hot) against 3.0, -1.5 and 6.7 mV with L=2} 8090 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 -220 0 0 {name=B4 W=16 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -250 0 1 {name=lB4s sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 7980 -220 0 0 {name=lB4g sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 8020 -220 0 1 {name=lB4b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 -190 0 1 {name=lB4d sig_type=std_logic lab=bo}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -80 0 0 {name=B5 W=80 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 -110 0 1 {name=lB5d sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 7980 -80 0 0 {name=lB5g sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 8020 -80 0 1 {name=lB5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 -50 0 1 {name=lB5s sig_type=std_logic lab=VSS}
T {W=80 L=2: twenty B9 units, a 9.8 uA tail while the buffer runs (tt)} 8090 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 60 0 0 {name=P1 W=2 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 30 0 1 {name=lP1d sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 7980 60 0 0 {name=lP1g sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 8020 60 0 1 {name=lP1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 90 0 1 {name=lP1s sig_type=std_logic lab=vf}
T {W=2 L=0.5: transmission gate from bo to vf while pre is high} 8090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 200 0 0 {name=P2 W=2 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 170 0 1 {name=lP2s sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 7980 200 0 0 {name=lP2g sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 8020 200 0 1 {name=lP2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 230 0 1 {name=lP2d sig_type=std_logic lab=bo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 340 0 0 {name=K1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 310 0 1 {name=lK1d sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 7980 340 0 0 {name=lK1g sig_type=std_logic lab=bufonb}
C {devices/lab_pin.sym} 8020 340 0 1 {name=lK1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 370 0 1 {name=lK1s sig_type=std_logic lab=vs}
T {W=0.42 L=0.5: holds bo at vs while bufon is low, so that P1 and P2 have no voltage across them at rest} 8090 320 0 0 0.2 0.2 {}
T {precharge buffer tail bias} 9600 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 -640 0 0 {name=B7 W=4 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -670 0 1 {name=lB7d sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 9580 -640 0 0 {name=lB7g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 9620 -640 0 1 {name=lB7b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9620 -610 0 1 {name=lB7s sig_type=std_logic lab=bv}
T {W=4 L=2: one vbn unit, 0.43 uA into B11 while bufon is high (tt)} 9690 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 -500 0 0 {name=B8 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -530 0 1 {name=lB8d sig_type=std_logic lab=bv}
C {devices/lab_pin.sym} 9580 -500 0 0 {name=lB8g sig_type=std_logic lab=bufon}
C {devices/lab_pin.sym} 9620 -500 0 1 {name=lB8b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9620 -470 0 1 {name=lB8s sig_type=std_logic lab=VSS}
T {W=0.42 L=0.5: switch, open while bufon is low} 9690 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -360 0 0 {name=B11 W=2 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -390 0 1 {name=lB11s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9580 -360 0 0 {name=lB11g sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 9620 -360 0 1 {name=lB11b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 -330 0 1 {name=lB11d sig_type=std_logic lab=bp}
T {W=2 L=2: one-to-one mirror that turns B7's current into bn} 9690 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -220 0 0 {name=B12 W=2 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -250 0 1 {name=lB12s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9580 -220 0 0 {name=lB12g sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 9620 -220 0 1 {name=lB12b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 -190 0 1 {name=lB12d sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 9600 -80 0 0 {name=B9 W=4 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -110 0 1 {name=lB9d sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 9580 -80 0 0 {name=lB9g sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 9620 -80 0 1 {name=lB9b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9620 -50 0 1 {name=lB9s sig_type=std_logic lab=VSS}
T {W=4 L=2: diode, the unit that B5 copies} 9690 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 60 0 0 {name=B10 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 30 0 1 {name=lB10d sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 9580 60 0 0 {name=lB10g sig_type=std_logic lab=bufonb}
C {devices/lab_pin.sym} 9620 60 0 1 {name=lB10b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9620 90 0 1 {name=lB10s sig_type=std_logic lab=VSS}
T {W=0.42 L=0.5: holds bn at VSS while bufon is low, so B5 is off} 9690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 200 0 0 {name=BH W=4 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 170 0 1 {name=lBHs sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9580 200 0 0 {name=lBHg sig_type=std_logic lab=bufonb}
C {devices/lab_pin.sym} 9620 200 0 1 {name=lBHb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 230 0 1 {name=lBHd sig_type=std_logic lab=bh}
T {W=4 L=0.5, standard Vt: header of the buffer's loads, open while bufon is low.} 9690 180 0 0 0.2 0.2 {}
T {Without it the lvt load B4 leaked 11 nA through K1 into vs at 105 C (ff), 1.7 % of the string current} 9690 200 0 0 0.2 0.2 {}
T {W=4 for a small drop at the 9.8 uA tail; L=0.5 keeps its own leakage low} 9690 220 0 0 0.2 0.2 {}
