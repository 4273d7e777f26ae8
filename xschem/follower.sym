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
B 5 -2.5 -92.5 2.5 -87.5 {name=VOUT dir=inout}
L 4 0 -90 0 -70 {}
T {VOUT} 5 -66 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 0 70 0 90 {}
T {VSS} 5 52 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 4 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fol dir=in}
L 4 -100 0 -80 0 {}
T {fol} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 4 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
