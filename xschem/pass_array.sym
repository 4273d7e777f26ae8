v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VIN dir=inout}
L 4 0 -70 0 -50 {}
T {VIN} 5 -48 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=GATE dir=in}
L 4 -80 0 -60 0 {}
T {GATE} -55 -4 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VOUT dir=inout}
L 4 0 50 0 70 {}
T {VOUT} 5 34 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=SENSE dir=out}
L 4 60 30 80 30 {}
T {SENSE} 55 26 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -50 0 0 0.2 0.2 {}
