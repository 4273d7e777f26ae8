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
B 5 -82.5 -32.5 -77.5 -27.5 {name=VOUT dir=inout}
L 4 -80 -30 -60 -30 {}
T {VOUT} -55 -34 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VFB dir=inout}
L 4 60 -20 80 -20 {}
T {VFB} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VTH dir=inout}
L 4 60 20 80 20 {}
T {VTH} 55 16 0 1 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 26 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
