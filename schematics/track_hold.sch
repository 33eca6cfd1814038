v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py from schematics/track_hold.toml}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PHI}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PHIB}
C {opin.sym} -300 0 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=HOLD}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=PHI}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 140 0 0 0 {name=l12 lab=PHI}
C {lab_pin.sym} 180 30 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l15 lab=HOLD}
C {lab_pin.sym} 300 0 0 0 {name=l16 lab=PHIB}
C {lab_pin.sym} 340 30 0 0 {name=l17 lab=HOLD}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MDUMMY_N_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l19 lab=VIN}
C {lab_pin.sym} 460 0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 500 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MDUMMY_N_2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 660 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=HOLD}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=PHIB}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l31 lab=HOLD}
C {lab_pin.sym} 140 200 0 0 {name=l32 lab=PHIB}
C {lab_pin.sym} 180 170 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 300 200 0 0 {name=l36 lab=PHI}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} 340 200 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MDUMMY_P_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l39 lab=VIN}
C {lab_pin.sym} 460 200 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MDUMMY_P_2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 660 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 660 200 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l47 lab=HOLD}
C {lab_pin.sym} 0 430 0 0 {name=l48 lab=VSS}
