v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
T {@symname} -60 290 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 4 -120 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PH dir=in}
L 4 -120 20 -80 20 {}
T {PH} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CAL dir=in}
L 4 -120 40 -80 40 {}
T {CAL} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TM dir=in}
L 4 -120 60 -80 60 {}
T {TM} -75 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=PHI_A dir=out}
L 4 80 0 120 0 {}
T {PHI_A} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=PHIB_A dir=out}
L 4 80 20 120 20 {}
T {PHIB_A} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=PHI_B dir=out}
L 4 80 40 120 40 {}
T {PHI_B} 75 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=PHIB_B dir=out}
L 4 80 60 120 60 {}
T {PHIB_B} 75 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=CPHI_A dir=out}
L 4 80 80 120 80 {}
T {CPHI_A} 75 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=CPHIB_A dir=out}
L 4 80 100 120 100 {}
T {CPHIB_A} 75 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=CPHI_B dir=out}
L 4 80 120 120 120 {}
T {CPHI_B} 75 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=CPHIB_B dir=out}
L 4 80 140 120 140 {}
T {CPHIB_B} 75 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=SEL_A dir=out}
L 4 80 160 120 160 {}
T {SEL_A} 75 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=SELB_A dir=out}
L 4 80 180 120 180 {}
T {SELB_A} 75 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=SEL_B dir=out}
L 4 80 200 120 200 {}
T {SEL_B} 75 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=SELB_B dir=out}
L 4 80 220 120 220 {}
T {SELB_B} 75 214 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -20 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
L 4 0 260 0 300 {}
