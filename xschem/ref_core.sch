v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_core: bandgap core, start-up and timers} -400 -1000 0 0 0.4 0.4 {}
T {Current-mode core: each branch carries VBE / R2 plus VT ln 8 / R1, 0.61 uA at tt and 27 C. MP3 copies it into the string at vs.} -400 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -860 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -820 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -780 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=REFSEL}
C {devices/ipin.sym} -400 -700 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -660 0 0 {name=p6 lab=on}
C {devices/iopin.sym} -400 -620 0 1 {name=p7 lab=pg}
C {devices/opin.sym} -400 -580 0 0 {name=p8 lab=qa}
C {devices/opin.sym} -400 -540 0 0 {name=p9 lab=qb}
C {devices/opin.sym} -400 -500 0 0 {name=p10 lab=vs}
C {devices/opin.sym} -400 -460 0 0 {name=p11 lab=pre}
C {devices/opin.sym} -400 -420 0 0 {name=p12 lab=preb}
C {devices/opin.sym} -400 -380 0 0 {name=p13 lab=bufon}
C {devices/opin.sym} -400 -340 0 0 {name=p14 lab=bufonb}
C {devices/opin.sym} -400 -300 0 0 {name=p15 lab=refgood}
C {devices/opin.sym} -400 -260 0 0 {name=p16 lab=conn}
T {enable} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=N1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=lN1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -640 0 0 {name=lN1g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -640 0 1 {name=lN1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -610 0 1 {name=lN1d sig_type=std_logic lab=onb}
T {W=0.42 L=0.5: logic, NAND of EN and REFSEL} 90 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=N2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lN2s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=lN2g sig_type=std_logic lab=REFSEL}
C {devices/lab_pin.sym} 20 -500 0 1 {name=lN2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=lN2d sig_type=std_logic lab=onb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=N3 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=lN3d sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} -20 -360 0 0 {name=lN3g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -360 0 1 {name=lN3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lN3s sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=N4 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=lN4d sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -220 0 0 {name=lN4g sig_type=std_logic lab=REFSEL}
C {devices/lab_pin.sym} 20 -220 0 1 {name=lN4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -190 0 1 {name=lN4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=N5 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=lN5s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -80 0 0 {name=lN5g sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lN5b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -50 0 1 {name=lN5d sig_type=std_logic lab=on}
T {inverter for on, high only with both EN and REFSEL high} 90 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=N6 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lN6d sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -20 60 0 0 {name=lN6g sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 20 60 0 1 {name=lN6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=lN6s sig_type=std_logic lab=VSS}
T {core} 1600 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -640 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=lQ1e sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1580 -640 0 0 {name=lQ1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -610 0 1 {name=lQ1c sig_type=std_logic lab=VSS}
T {one W0p68L0p68 unit at qa, about 0.27 uA (tt)} 1690 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -500 0 0 {name=Q2a model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=lQ2ae sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=lQ2ab sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=lQ2ac sig_type=std_logic lab=VSS}
T {eight units of Q1 at qe, so VT ln 8 (54 mV at 27 C) falls across R1.} 1690 -520 0 0 0.2 0.2 {}
T {Each unit is its own instance, so that each has its own mismatch draw} 1690 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -360 0 0 {name=Q2b model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=lQ2be sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=lQ2bb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lQ2bc sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -220 0 0 {name=Q2c model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=lQ2ce sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=lQ2cb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=lQ2cc sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -80 0 0 {name=Q2d model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=lQ2de sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=lQ2db sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=lQ2dc sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 60 0 0 {name=Q2e model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lQ2ee sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 60 0 0 {name=lQ2eb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 90 0 1 {name=lQ2ec sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 200 0 0 {name=Q2f model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lQ2fe sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lQ2fb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lQ2fc sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 340 0 0 {name=Q2g model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 1 {name=lQ2ge sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 340 0 0 {name=lQ2gb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lQ2gc sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 480 0 0 {name=Q2h model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=lQ2he sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1580 480 0 0 {name=lQ2hb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 510 0 1 {name=lQ2hc sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 -640 2 0 {name=R1
W=0.35
L=223
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 -670 0 1 {name=lR1m sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3200 -610 0 1 {name=lR1p sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 3220 -640 0 1 {name=lR1b sig_type=std_logic lab=VSS}
T {W=0.35 L=223, 223 kOhm: VT ln 8 / R1 gives 0.24 uA a branch at 27 C} 3290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 -500 2 0 {name=R2a
W=0.35
L=2090
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 -530 0 1 {name=lR2am sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3200 -470 0 1 {name=lR2ap sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=lR2ab sig_type=std_logic lab=VSS}
T {W=0.35 L=2090, 2.08 MOhm: VBE / R2 gives 0.34 uA a branch at 27 C.} 3290 -520 0 0 0.2 0.2 {}
T {About 9.4 times R1, which sets the balance of VBE against VT ln 8} 3290 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 -360 2 0 {name=R2b
W=0.35
L=2090
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 -390 0 1 {name=lR2bm sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3200 -330 0 1 {name=lR2bp sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -360 0 1 {name=lR2bb sig_type=std_logic lab=VSS}
T {matched to R2a} 3290 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -220 0 0 {name=MP1 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=lMP1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 -220 0 0 {name=lMP1g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3220 -220 0 1 {name=lMP1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 -190 0 1 {name=lMP1d sig_type=std_logic lab=qa}
T {W=8 L=8 lvt: 64 um2 for mirror matching. VSG is 0.63 V (tt) and 0.81 V (ss_cold at 1.6 V),} 3290 -240 0 0 0.2 0.2 {}
T {which leaves MP3 0.75 V above vs} 3290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -80 0 0 {name=MP2 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -110 0 1 {name=lMP2s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=lMP2g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=lMP2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=lMP2d sig_type=std_logic lab=qb}
T {matched to MP1} 3290 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 60 0 0 {name=MP3 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 1 {name=lMP3s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 60 0 0 {name=lMP3g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3220 60 0 1 {name=lMP3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 90 0 1 {name=lMP3d sig_type=std_logic lab=vs}
T {third unit, drives the string} 3290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MOFF W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=lMOFFs sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3180 200 0 0 {name=lMOFFg sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3220 200 0 1 {name=lMOFFb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3220 230 0 1 {name=lMOFFd sig_type=std_logic lab=pg}
T {W=0.42 L=0.5: holds pg at VIN while on is low} 3290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 340 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 310 0 1 {name=lCCt sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3200 370 0 1 {name=lCCb sig_type=std_logic lab=VIN}
T {20 x 20 um, 0.81 pF: the dominant pole at the opamp output. Tied to VIN,} 3290 320 0 0 0.2 0.2 {}
T {so that the VSG of the MP units holds on a supply step} 3290 340 0 0 0.2 0.2 {}
T {start-up} 4800 -760 0 0 0.3 0.3 {}
T {replica bias and replica} 4800 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -640 0 0 {name=MB1 W=0.8 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -670 0 1 {name=lMB1d sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 4780 -640 0 0 {name=lMB1g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4820 -640 0 1 {name=lMB1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 -610 0 1 {name=lMB1s sig_type=std_logic lab=bs}
T {W=0.8 L=2: a fifth of the vbn unit, 85 nA (tt)} 4890 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -500 0 0 {name=MB2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -530 0 1 {name=lMB2d sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 4780 -500 0 0 {name=lMB2g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 4820 -500 0 1 {name=lMB2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 -470 0 1 {name=lMB2s sig_type=std_logic lab=VSS}
T {W=0.42 L=0.5: switch, open while on is low} 4890 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -360 0 0 {name=MB3 W=1 L=4
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -390 0 1 {name=lMB3s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4780 -360 0 0 {name=lMB3g sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 4820 -360 0 1 {name=lMB3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=lMB3d sig_type=std_logic lab=tp}
T {W=1 L=4: diode that MR and MR2 copy} 4890 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -220 0 0 {name=MB4 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -250 0 1 {name=lMB4s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4780 -220 0 0 {name=lMB4g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 4820 -220 0 1 {name=lMB4b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4820 -190 0 1 {name=lMB4d sig_type=std_logic lab=tp}
T {holds tp at VIN while on is low} 4890 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -80 0 0 {name=MR W=0.42 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -110 0 1 {name=lMRs sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 4780 -80 0 0 {name=lMRg sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 4820 -80 0 1 {name=lMRb sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=lMRd sig_type=std_logic lab=qr}
T {two W=0.42 L=8 in series, about a tenth of MB3 in W/L: 20 nA into Q3 (tt)} 4890 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 60 0 0 {name=MR2 W=0.42 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 0 1 {name=lMR2s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4780 60 0 0 {name=lMR2g sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 4820 60 0 1 {name=lMR2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4820 90 0 1 {name=lMR2d sig_type=std_logic lab=rr}
C {sky130_fd_pr/pnp_05v5.sym} 4800 200 0 0 {name=Q3 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=lQ3e sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 4780 200 0 0 {name=lQ3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 230 0 1 {name=lQ3c sig_type=std_logic lab=VSS}
T {unit of Q1 at 20 nA against Q1's 0.27 uA: qr sits 70 mV below a running qa (tt),} 4890 180 0 0 0.2 0.2 {}
T {47 mV at ss_cold and 90 mV at ff_hot} 4890 200 0 0 0.2 0.2 {}
T {detector: st stays high until qa is above qr} 6400 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 -640 0 0 {name=MD1 W=1 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 -670 0 1 {name=lMD1d sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 6380 -640 0 0 {name=lMD1g sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 6420 -640 0 1 {name=lMD1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -610 0 1 {name=lMD1s sig_type=std_logic lab=dt}
T {lvt W=1 L=2 pair: with the inputs at VBE its tail keeps 0.11 V or more (least at ff_hot)} 6490 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 -500 0 0 {name=MD2 W=1 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 -530 0 1 {name=lMD2d sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 6380 -500 0 0 {name=lMD2g sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 6420 -500 0 1 {name=lMD2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -470 0 1 {name=lMD2s sig_type=std_logic lab=dt}
T {matched to MD1} 6490 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -360 0 0 {name=MD3 W=0.42 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -390 0 1 {name=lMD3s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6380 -360 0 0 {name=lMD3g sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 6420 -360 0 1 {name=lMD3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6420 -330 0 1 {name=lMD3d sig_type=std_logic lab=dm}
T {W=0.42 L=2: mirror load of the pair} 6490 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -220 0 0 {name=MD4 W=0.42 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -250 0 1 {name=lMD4s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6380 -220 0 0 {name=lMD4g sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 6420 -220 0 1 {name=lMD4b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6420 -190 0 1 {name=lMD4d sig_type=std_logic lab=st}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -80 0 0 {name=MD5 W=1.6 L=4
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -110 0 1 {name=lMD5d sig_type=std_logic lab=dt}
C {devices/lab_pin.sym} 6380 -80 0 0 {name=lMD5g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 6420 -80 0 1 {name=lMD5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -50 0 1 {name=lMD5s sig_type=std_logic lab=ds}
T {W=1.6 L=4: a fifth of the vbn unit in W/L, a 0.1 uA tail (tt)} 6490 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 60 0 0 {name=MD6 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 30 0 1 {name=lMD6d sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 6380 60 0 0 {name=lMD6g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 6420 60 0 1 {name=lMD6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 90 0 1 {name=lMD6s sig_type=std_logic lab=VSS}
T {W=0.42 L=0.5: switch, open while on is low} 6490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 200 0 0 {name=MD7 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 170 0 1 {name=lMD7s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6380 200 0 0 {name=lMD7g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 6420 200 0 1 {name=lMD7b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 6420 230 0 1 {name=lMD7d sig_type=std_logic lab=st}
T {holds st high while on is low, so that every enable begins with the injector on} 6490 180 0 0 0.2 0.2 {}
T {injector: pg is joined to pr while st is high} 8000 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 -640 0 0 {name=MPR1 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -670 0 1 {name=lMPR1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 7980 -640 0 0 {name=lMPR1g sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 8020 -640 0 1 {name=lMPR1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 -610 0 1 {name=lMPR1d sig_type=std_logic lab=pr}
T {four MP units wired as a diode: with the 2.3 uA of MS3, pg starts near its running VSG,} 8090 -660 0 0 0.2 0.2 {}
T {0.56 uA a unit (tt)} 8090 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 -500 0 0 {name=MPR2 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -530 0 1 {name=lMPR2s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 7980 -500 0 0 {name=lMPR2g sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 8020 -500 0 1 {name=lMPR2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 -470 0 1 {name=lMPR2d sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 -360 0 0 {name=MPR3 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -390 0 1 {name=lMPR3s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 7980 -360 0 0 {name=lMPR3g sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 8020 -360 0 1 {name=lMPR3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 -330 0 1 {name=lMPR3d sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 -220 0 0 {name=MPR4 W=8 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -250 0 1 {name=lMPR4s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 7980 -220 0 0 {name=lMPR4g sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 8020 -220 0 1 {name=lMPR4b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 -190 0 1 {name=lMPR4d sig_type=std_logic lab=pr}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -80 0 0 {name=MS1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 -110 0 1 {name=lMS1d sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 7980 -80 0 0 {name=lMS1g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 8020 -80 0 1 {name=lMS1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 -50 0 1 {name=lMS1s sig_type=std_logic lab=si}
T {W=0.42 L=0.5: switch, closed while st is high} 8090 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 60 0 0 {name=MS2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 30 0 1 {name=lMS2d sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 7980 60 0 0 {name=lMS2g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 8020 60 0 1 {name=lMS2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 90 0 1 {name=lMS2s sig_type=std_logic lab=sj}
T {switch, open while on is low} 8090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 200 0 0 {name=MS3 W=16 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 170 0 1 {name=lMS3d sig_type=std_logic lab=sj}
C {devices/lab_pin.sym} 7980 200 0 0 {name=lMS3g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 8020 200 0 1 {name=lMS3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 230 0 1 {name=lMS3s sig_type=std_logic lab=VSS}
T {W=16 L=2: four vbn units, 2.3 uA out of pr (tt)} 8090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 340 0 0 {name=MS4 W=1 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 310 0 1 {name=lMS4d sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 7980 340 0 0 {name=lMS4g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 8020 340 0 1 {name=lMS4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 370 0 1 {name=lMS4s sig_type=std_logic lab=pg}
T {W=1 L=0.15: transmission gate from pr to pg, minimum L for a low resistance} 8090 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 480 0 0 {name=MS5 W=1 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 450 0 1 {name=lMS5s sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 7980 480 0 0 {name=lMS5g sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 8020 480 0 1 {name=lMS5b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 510 0 1 {name=lMS5d sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet_01v8.sym} 8000 620 0 0 {name=MI1 W=0.42 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 590 0 1 {name=lMI1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 7980 620 0 0 {name=lMI1g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 8020 620 0 1 {name=lMI1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 8020 650 0 1 {name=lMI1d sig_type=std_logic lab=stb}
T {W=0.42 L=0.15: inverter for stb} 8090 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 760 0 0 {name=MI2 W=0.42 L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 730 0 1 {name=lMI2d sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 7980 760 0 0 {name=lMI2g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 8020 760 0 1 {name=lMI2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8020 790 0 1 {name=lMI2s sig_type=std_logic lab=VSS}
T {timers} 9600 -760 0 0 0.3 0.3 {}
T {both start when st falls and charge from copies of the core current} 9600 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9600 -640 0 0 {name=MT1 W=2 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9620 -670 0 1 {name=lMT1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9580 -640 0 0 {name=lMT1g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 9620 -640 0 1 {name=lMT1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 -610 0 1 {name=lMT1d sig_type=std_logic lab=tc}
T {W=2 L=8 lvt: a quarter of an MP unit, 0.2 uA while charging (tt)} 9690 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -500 0 0 {name=MT2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -530 0 1 {name=lMT2s sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 9580 -500 0 0 {name=lMT2g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 9620 -500 0 1 {name=lMT2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 -470 0 1 {name=lMT2d sig_type=std_logic lab=tm}
T {W=0.42 L=0.5: switch, starts the charge when st falls} 9690 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 -360 0 0 {name=MT3 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -390 0 1 {name=lMT3d sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 9580 -360 0 0 {name=lMT3g sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 9620 -360 0 1 {name=lMT3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9620 -330 0 1 {name=lMT3s sig_type=std_logic lab=VSS}
T {W=0.42 L=0.5: clears tm while on is low} 9690 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9600 -220 0 0 {name=CT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 9600 -250 0 1 {name=lCTt sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 9600 -190 0 1 {name=lCTb sig_type=std_logic lab=VSS}
T {16 x 16 um, 0.52 pF: tl falls about 2 us after st (tt), once the buffer has charged vf} 9690 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9600 -80 0 0 {name=MT4 W=0.42 L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9620 -110 0 1 {name=lMT4s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9580 -80 0 0 {name=lMT4g sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 9620 -80 0 1 {name=lMT4b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 -50 0 1 {name=lMT4d sig_type=std_logic lab=td}
T {W=0.42 L=8 lvt: a fifth of MT1, so the window outlasts a 50 us supply ramp} 9690 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 60 0 0 {name=MT5 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 30 0 1 {name=lMT5s sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 9580 60 0 0 {name=lMT5g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 9620 60 0 1 {name=lMT5b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 9620 90 0 1 {name=lMT5d sig_type=std_logic lab=tw}
T {as MT2} 9690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 200 0 0 {name=MT6 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 170 0 1 {name=lMT6d sig_type=std_logic lab=tw}
C {devices/lab_pin.sym} 9580 200 0 0 {name=lMT6g sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 9620 200 0 1 {name=lMT6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9620 230 0 1 {name=lMT6s sig_type=std_logic lab=VSS}
T {as MT3} 9690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9600 340 0 0 {name=CT2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 9600 310 0 1 {name=lCT2t sig_type=std_logic lab=tw}
C {devices/lab_pin.sym} 9600 370 0 1 {name=lCT2b sig_type=std_logic lab=VSS}
T {24 x 24 um, 1.17 pF: refgood rises about 20 us after st (tt)} 9690 320 0 0 0.2 0.2 {}
T {window logic} 11200 -760 0 0 0.3 0.3 {}
T {tl falls once the short timer has run, wo once the long one has} 11200 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 11200 -640 0 0 {name=ML1 W=0.42 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11220 -670 0 1 {name=lML1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 11180 -640 0 0 {name=lML1g sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 11220 -640 0 1 {name=lML1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 11220 -610 0 1 {name=lML1d sig_type=std_logic lab=tl}
T {W=0.42 L=2: inverters on the slow tm and tw ramps, trip near 0.7 V.} 11290 -660 0 0 0.2 0.2 {}
T {L=2 holds the crossing current to 0.4 uA at its peak (tt)} 11290 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 -500 0 0 {name=ML2 W=0.42 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11220 -530 0 1 {name=lML2d sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 11180 -500 0 0 {name=lML2g sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 11220 -500 0 1 {name=lML2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11220 -470 0 1 {name=lML2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 11200 -360 0 0 {name=MW1 W=0.42 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11220 -390 0 1 {name=lMW1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 11180 -360 0 0 {name=lMW1g sig_type=std_logic lab=tw}
C {devices/lab_pin.sym} 11220 -360 0 1 {name=lMW1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 11220 -330 0 1 {name=lMW1d sig_type=std_logic lab=wo}
C {sky130_fd_pr/nfet_01v8.sym} 11200 -220 0 0 {name=MW2 W=0.42 L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11220 -250 0 1 {name=lMW2d sig_type=std_logic lab=wo}
C {devices/lab_pin.sym} 11180 -220 0 0 {name=lMW2g sig_type=std_logic lab=tw}
C {devices/lab_pin.sym} 11220 -220 0 1 {name=lMW2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11220 -190 0 1 {name=lMW2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 11200 -80 0 0 {name=MW3 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11220 -110 0 1 {name=lMW3s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 11180 -80 0 0 {name=lMW3g sig_type=std_logic lab=wo}
C {devices/lab_pin.sym} 11220 -80 0 1 {name=lMW3b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 11220 -50 0 1 {name=lMW3d sig_type=std_logic lab=refgood}
T {W=0.42 L=0.5: logic, inverter for refgood} 11290 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 60 0 0 {name=MW4 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11220 30 0 1 {name=lMW4d sig_type=std_logic lab=refgood}
C {devices/lab_pin.sym} 11180 60 0 0 {name=lMW4g sig_type=std_logic lab=wo}
C {devices/lab_pin.sym} 11220 60 0 1 {name=lMW4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11220 90 0 1 {name=lMW4s sig_type=std_logic lab=VSS}
T {pre = not st and not refgood} 12800 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -640 0 0 {name=MA1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -670 0 1 {name=lMA1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 12780 -640 0 0 {name=lMA1g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 12820 -640 0 1 {name=lMA1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 12820 -610 0 1 {name=lMA1d sig_type=std_logic lab=pn}
T {W=0.42 L=0.5: logic, NOR. The precharge runs from st's fall until refgood} 12890 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -500 0 0 {name=MA2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -530 0 1 {name=lMA2s sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 12780 -500 0 0 {name=lMA2g sig_type=std_logic lab=refgood}
C {devices/lab_pin.sym} 12820 -500 0 1 {name=lMA2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 12820 -470 0 1 {name=lMA2d sig_type=std_logic lab=pre}
C {sky130_fd_pr/nfet_01v8.sym} 12800 -360 0 0 {name=MA3 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -390 0 1 {name=lMA3d sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 12780 -360 0 0 {name=lMA3g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 12820 -360 0 1 {name=lMA3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 12820 -330 0 1 {name=lMA3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12800 -220 0 0 {name=MA4 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -250 0 1 {name=lMA4d sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 12780 -220 0 0 {name=lMA4g sig_type=std_logic lab=refgood}
C {devices/lab_pin.sym} 12820 -220 0 1 {name=lMA4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 12820 -190 0 1 {name=lMA4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -80 0 0 {name=MA5 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 -110 0 1 {name=lMA5s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 12780 -80 0 0 {name=lMA5g sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 12820 -80 0 1 {name=lMA5b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 12820 -50 0 1 {name=lMA5d sig_type=std_logic lab=preb}
T {inverter for preb} 12890 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12800 60 0 0 {name=MA6 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12820 30 0 1 {name=lMA6d sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 12780 60 0 0 {name=lMA6g sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 12820 60 0 1 {name=lMA6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 12820 90 0 1 {name=lMA6s sig_type=std_logic lab=VSS}
T {bufon = not st and not refgood} 14400 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 14400 -640 0 0 {name=MU1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14420 -670 0 1 {name=lMU1s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 14380 -640 0 0 {name=lMU1g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 14420 -640 0 1 {name=lMU1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 14420 -610 0 1 {name=lMU1d sig_type=std_logic lab=un}
T {W=0.42 L=0.5: logic, NOR. The buffer runs from st's fall until refgood} 14490 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14400 -500 0 0 {name=MU2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14420 -530 0 1 {name=lMU2s sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 14380 -500 0 0 {name=lMU2g sig_type=std_logic lab=refgood}
C {devices/lab_pin.sym} 14420 -500 0 1 {name=lMU2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 14420 -470 0 1 {name=lMU2d sig_type=std_logic lab=bufon}
C {sky130_fd_pr/nfet_01v8.sym} 14400 -360 0 0 {name=MU3 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14420 -390 0 1 {name=lMU3d sig_type=std_logic lab=bufon}
C {devices/lab_pin.sym} 14380 -360 0 0 {name=lMU3g sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 14420 -360 0 1 {name=lMU3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 14420 -330 0 1 {name=lMU3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 14400 -220 0 0 {name=MU4 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14420 -250 0 1 {name=lMU4d sig_type=std_logic lab=bufon}
C {devices/lab_pin.sym} 14380 -220 0 0 {name=lMU4g sig_type=std_logic lab=refgood}
C {devices/lab_pin.sym} 14420 -220 0 1 {name=lMU4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 14420 -190 0 1 {name=lMU4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 14400 -80 0 0 {name=MU5 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14420 -110 0 1 {name=lMU5s sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 14380 -80 0 0 {name=lMU5g sig_type=std_logic lab=bufon}
C {devices/lab_pin.sym} 14420 -80 0 1 {name=lMU5b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 14420 -50 0 1 {name=lMU5d sig_type=std_logic lab=bufonb}
T {inverter for bufonb} 14490 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14400 60 0 0 {name=MU6 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14420 30 0 1 {name=lMU6d sig_type=std_logic lab=bufonb}
C {devices/lab_pin.sym} 14380 60 0 0 {name=lMU6g sig_type=std_logic lab=bufon}
C {devices/lab_pin.sym} 14420 60 0 1 {name=lMU6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 14420 90 0 1 {name=lMU6s sig_type=std_logic lab=VSS}
T {conn = not tl and on} 17600 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 17600 -640 0 0 {name=MG1 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 17620 -670 0 1 {name=lMG1d sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 17580 -640 0 0 {name=lMG1g sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 17620 -640 0 1 {name=lMG1b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 17620 -610 0 1 {name=lMG1s sig_type=std_logic lab=cn}
T {W=0.42 L=0.5: logic, NOR. The mode switch closes once the short timer has run} 17690 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 17600 -500 0 0 {name=MG2 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 17620 -530 0 1 {name=lMG2d sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 17580 -500 0 0 {name=lMG2g sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 17620 -500 0 1 {name=lMG2b sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 17620 -470 0 1 {name=lMG2s sig_type=std_logic lab=conn}
C {sky130_fd_pr/nfet_01v8.sym} 17600 -360 0 0 {name=MG3 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 17620 -390 0 1 {name=lMG3d sig_type=std_logic lab=conn}
C {devices/lab_pin.sym} 17580 -360 0 0 {name=lMG3g sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 17620 -360 0 1 {name=lMG3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 17620 -330 0 1 {name=lMG3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 17600 -220 0 0 {name=MG4 W=0.42 L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 17620 -250 0 1 {name=lMG4d sig_type=std_logic lab=conn}
C {devices/lab_pin.sym} 17580 -220 0 0 {name=lMG4g sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 17620 -220 0 1 {name=lMG4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 17620 -190 0 1 {name=lMG4s sig_type=std_logic lab=VSS}
