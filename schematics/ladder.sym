v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
T {@symname} -60 210 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=TAP16 dir=out}
L 4 80 0 120 0 {}
T {TAP16} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=TAP17 dir=out}
L 4 80 20 120 20 {}
T {TAP17} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=TAP18 dir=out}
L 4 80 40 120 40 {}
T {TAP18} 75 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=TAP19 dir=out}
L 4 80 60 120 60 {}
T {TAP19} 75 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=TAP20 dir=out}
L 4 80 80 120 80 {}
T {TAP20} 75 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=TAP21 dir=out}
L 4 80 100 120 100 {}
T {TAP21} 75 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=TAP22 dir=out}
L 4 80 120 120 120 {}
T {TAP22} 75 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=TAP23 dir=out}
L 4 80 140 120 140 {}
T {TAP23} 75 134 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -20 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 0 180 0 220 {}
