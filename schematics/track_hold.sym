v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -60 170 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=in}
L 4 -120 0 -80 0 {}
T {VIN} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CALREF dir=in}
L 4 -120 20 -80 20 {}
T {CALREF} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PHI dir=in}
L 4 -120 40 -80 40 {}
T {PHI} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PHIB dir=in}
L 4 -120 60 -80 60 {}
T {PHIB} -75 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CPHI dir=in}
L 4 -120 80 -80 80 {}
T {CPHI} -75 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=CPHIB dir=in}
L 4 -120 100 -80 100 {}
T {CPHIB} -75 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=HOLD dir=out}
L 4 80 0 120 0 {}
T {HOLD} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -20 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 140 0 180 {}
