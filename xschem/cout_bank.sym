v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VOUT dir=inout}
L 4 0 -60 0 -40 {}
T {VOUT} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 5 24 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -40 0 0 0.2 0.2 {}
