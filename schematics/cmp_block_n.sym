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
B 5 -122.5 -2.5 -117.5 2.5 {name=INA dir=in}
L 4 -120 0 -80 0 {}
T {INA} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INB dir=in}
L 4 -120 20 -80 20 {}
T {INB} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SELA dir=in}
L 4 -120 40 -80 40 {}
T {SELA} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SELB dir=in}
L 4 -120 60 -80 60 {}
T {SELB} -75 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=REF1 dir=in}
L 4 -120 80 -80 80 {}
T {REF1} -75 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=REF2 dir=in}
L 4 -120 100 -80 100 {}
T {REF2} -75 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=REF3 dir=in}
L 4 -120 120 -80 120 {}
T {REF3} -75 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=REF4 dir=in}
L 4 -120 140 -80 140 {}
T {REF4} -75 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=REF5 dir=in}
L 4 -120 160 -80 160 {}
T {REF5} -75 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=REF6 dir=in}
L 4 -120 180 -80 180 {}
T {REF6} -75 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=REF7 dir=in}
L 4 -120 200 -80 200 {}
T {REF7} -75 194 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT1 dir=out}
L 4 80 0 120 0 {}
T {OUT1} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUT2 dir=out}
L 4 80 20 120 20 {}
T {OUT2} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUT3 dir=out}
L 4 80 40 120 40 {}
T {OUT3} 75 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=OUT4 dir=out}
L 4 80 60 120 60 {}
T {OUT4} 75 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=OUT5 dir=out}
L 4 80 80 120 80 {}
T {OUT5} 75 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=OUT6 dir=out}
L 4 80 100 120 100 {}
T {OUT6} 75 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=OUT7 dir=out}
L 4 80 120 120 120 {}
T {OUT7} 75 114 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -20 {}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
L 4 0 240 0 280 {}
