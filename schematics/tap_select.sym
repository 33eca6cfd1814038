v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
T {@symname} -60 270 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TAP16 dir=in}
L 4 -120 0 -80 0 {}
T {TAP16} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TAP17 dir=in}
L 4 -120 20 -80 20 {}
T {TAP17} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TAP18 dir=in}
L 4 -120 40 -80 40 {}
T {TAP18} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TAP19 dir=in}
L 4 -120 60 -80 60 {}
T {TAP19} -75 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TAP20 dir=in}
L 4 -120 80 -80 80 {}
T {TAP20} -75 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TAP21 dir=in}
L 4 -120 100 -80 100 {}
T {TAP21} -75 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TAP22 dir=in}
L 4 -120 120 -80 120 {}
T {TAP22} -75 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TAP23 dir=in}
L 4 -120 140 -80 140 {}
T {TAP23} -75 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=S0 dir=in}
L 4 -120 160 -80 160 {}
T {S0} -75 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=S1 dir=in}
L 4 -120 180 -80 180 {}
T {S1} -75 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=S2 dir=in}
L 4 -120 200 -80 200 {}
T {S2} -75 194 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=CALREF dir=out}
L 4 80 0 120 0 {}
T {CALREF} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -20 {}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
L 4 0 240 0 280 {}
