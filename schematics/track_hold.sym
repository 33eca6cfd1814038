v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=in}
L 4 -120 0 -80 0 {}
T {VIN} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PHI dir=in}
L 4 -120 20 -80 20 {}
T {PHI} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PHIB dir=in}
L 4 -120 40 -80 40 {}
T {PHIB} -75 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=HOLD dir=out}
L 4 80 0 120 0 {}
T {HOLD} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -20 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 80 0 120 {}
