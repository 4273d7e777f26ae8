v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 120 120 120 {}
L 4 -120 -120 -120 120 {}
L 4 120 -120 120 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VIN dir=inout}
L 4 0 -140 0 -120 {}
T {VIN} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 120 0 140 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=EN dir=in}
L 4 -140 -100 -120 -100 {}
T {EN} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=enb dir=in}
L 4 -140 -60 -120 -60 {}
T {enb} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VREF dir=in}
L 4 -140 -20 -120 -20 {}
T {VREF} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VFB dir=in}
L 4 -140 20 -120 20 {}
T {VFB} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=GATE dir=out}
L 4 120 -20 140 -20 {}
T {GATE} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VOUT dir=inout}
L 4 120 20 140 20 {}
T {VOUT} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vbn dir=in}
L 4 -140 60 -120 60 {}
T {vbn} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=aux dir=inout}
L 4 -140 100 -120 100 {}
T {aux} -115 94 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
