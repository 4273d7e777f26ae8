v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
T {@symname} -30 -90 0 0 0.3 0.3 {}
T {@name} -30 75 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VIN dir=in}
L 4 -100 -50 -80 -50 {}
T {VIN} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=in}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=EN dir=in}
L 4 -100 -10 -80 -10 {}
T {EN} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=enb dir=in}
L 4 -100 10 -80 10 {}
T {enb} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SENSE dir=inout}
L 4 -100 30 -80 30 {}
T {SENSE} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VTH dir=in}
L 4 -100 50 -80 50 {}
T {VTH} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VOUT dir=in}
L 4 80 -50 100 -50 {}
T {VOUT} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbp dir=in}
L 4 80 -30 100 -30 {}
T {vbp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=in}
L 4 80 -10 100 -10 {}
T {vbn} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=aux dir=out}
L 4 80 10 100 10 {}
T {aux} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=fol dir=out}
L 4 80 30 100 30 {}
T {fol} 75 24 0 1 0.2 0.2 {}
