v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py from schematics/track_hold.toml}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CALREF}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PHI}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PHIB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CPHI}
C {ipin.sym} -400 200 0 0 {name=p6 lab=CPHIB}
C {opin.sym} -300 0 0 0 {name=p7 lab=HOLD}
C {iopin.sym} -200 0 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=PHI}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} 140 0 0 0 {name=l15 lab=PHI}
C {lab_pin.sym} 180 30 0 0 {name=l16 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} 300 0 0 0 {name=l19 lab=PHIB}
C {lab_pin.sym} 340 30 0 0 {name=l20 lab=HOLD}
C {lab_pin.sym} 340 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=PHIB}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=VIN}
C {lab_pin.sym} 20 200 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} 140 200 0 0 {name=l27 lab=PHIB}
C {lab_pin.sym} 180 170 0 0 {name=l28 lab=VIN}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 300 200 0 0 {name=l31 lab=PHI}
C {lab_pin.sym} 340 170 0 0 {name=l32 lab=HOLD}
C {lab_pin.sym} 340 200 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MCN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=CPHI}
C {lab_pin.sym} 20 430 0 0 {name=l36 lab=CALREF}
C {lab_pin.sym} 20 400 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=MCN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 140 400 0 0 {name=l39 lab=CPHI}
C {lab_pin.sym} 180 430 0 0 {name=l40 lab=CALREF}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MDCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l42 lab=HOLD}
C {lab_pin.sym} 300 400 0 0 {name=l43 lab=CPHIB}
C {lab_pin.sym} 340 430 0 0 {name=l44 lab=HOLD}
C {lab_pin.sym} 340 400 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MCP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l46 lab=HOLD}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=CPHIB}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=CALREF}
C {lab_pin.sym} 20 600 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=MCP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 630 0 0 {name=l50 lab=HOLD}
C {lab_pin.sym} 140 600 0 0 {name=l51 lab=CPHIB}
C {lab_pin.sym} 180 570 0 0 {name=l52 lab=CALREF}
C {lab_pin.sym} 180 600 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MDCP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 300 600 0 0 {name=l55 lab=CPHI}
C {lab_pin.sym} 340 570 0 0 {name=l56 lab=HOLD}
C {lab_pin.sym} 340 600 0 0 {name=l57 lab=VDD}
