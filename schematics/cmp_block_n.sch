v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py from schematics/cmp_block.toml}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INA}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SELA}
C {ipin.sym} -400 120 0 0 {name=p4 lab=SELB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=REF1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=REF2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=REF3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=REF4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=REF5}
C {ipin.sym} -400 360 0 0 {name=p10 lab=REF6}
C {ipin.sym} -400 400 0 0 {name=p11 lab=REF7}
C {opin.sym} -300 0 0 0 {name=p12 lab=OUT1}
C {opin.sym} -300 40 0 0 {name=p13 lab=OUT2}
C {opin.sym} -300 80 0 0 {name=p14 lab=OUT3}
C {opin.sym} -300 120 0 0 {name=p15 lab=OUT4}
C {opin.sym} -300 160 0 0 {name=p16 lab=OUT5}
C {opin.sym} -300 200 0 0 {name=p17 lab=OUT6}
C {opin.sym} -300 240 0 0 {name=p18 lab=OUT7}
C {iopin.sym} -200 0 0 0 {name=p19 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINA1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=DA}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=INA}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MINA2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l25 lab=DA}
C {lab_pin.sym} 140 600 0 0 {name=l26 lab=INA}
C {lab_pin.sym} 180 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MINA3 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 300 600 0 0 {name=l30 lab=INA}
C {lab_pin.sym} 340 630 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MINA4 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l33 lab=DA}
C {lab_pin.sym} 460 600 0 0 {name=l34 lab=INA}
C {lab_pin.sym} 500 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MINB1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 620 600 0 0 {name=l38 lab=INB}
C {lab_pin.sym} 660 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MINB2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=INB}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MINB3 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l45 lab=DB}
C {lab_pin.sym} 940 600 0 0 {name=l46 lab=INB}
C {lab_pin.sym} 980 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MINB4 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l49 lab=DB}
C {lab_pin.sym} 1100 600 0 0 {name=l50 lab=INB}
C {lab_pin.sym} 1140 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1140 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSWAN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l53 lab=MIR}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=SELA}
C {lab_pin.sym} 20 430 0 0 {name=l55 lab=DA}
C {lab_pin.sym} 20 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 400 0 0 {name=MSWAN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l57 lab=MIR}
C {lab_pin.sym} 60 400 0 0 {name=l58 lab=SELA}
C {lab_pin.sym} 100 430 0 0 {name=l59 lab=DA}
C {lab_pin.sym} 100 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MSWAP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l61 lab=MIR}
C {lab_pin.sym} -20 300 0 0 {name=l62 lab=SELB}
C {lab_pin.sym} 20 270 0 0 {name=l63 lab=DA}
C {lab_pin.sym} 20 300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 300 0 0 {name=MSWAP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 330 0 0 {name=l65 lab=MIR}
C {lab_pin.sym} 60 300 0 0 {name=l66 lab=SELB}
C {lab_pin.sym} 100 270 0 0 {name=l67 lab=DA}
C {lab_pin.sym} 100 300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=MSWADN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l69 lab=DUM}
C {lab_pin.sym} 140 400 0 0 {name=l70 lab=SELB}
C {lab_pin.sym} 180 430 0 0 {name=l71 lab=DA}
C {lab_pin.sym} 180 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MSWADN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l73 lab=DUM}
C {lab_pin.sym} 220 400 0 0 {name=l74 lab=SELB}
C {lab_pin.sym} 260 430 0 0 {name=l75 lab=DA}
C {lab_pin.sym} 260 400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 300 0 0 {name=MSWADP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l77 lab=DUM}
C {lab_pin.sym} 140 300 0 0 {name=l78 lab=SELA}
C {lab_pin.sym} 180 270 0 0 {name=l79 lab=DA}
C {lab_pin.sym} 180 300 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 300 0 0 {name=MSWADP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 330 0 0 {name=l81 lab=DUM}
C {lab_pin.sym} 220 300 0 0 {name=l82 lab=SELA}
C {lab_pin.sym} 260 270 0 0 {name=l83 lab=DA}
C {lab_pin.sym} 260 300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MSWBN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l85 lab=MIR}
C {lab_pin.sym} 300 400 0 0 {name=l86 lab=SELB}
C {lab_pin.sym} 340 430 0 0 {name=l87 lab=DB}
C {lab_pin.sym} 340 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MSWBN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=MIR}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=SELB}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=DB}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 0 0 {name=MSWBP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l93 lab=MIR}
C {lab_pin.sym} 300 300 0 0 {name=l94 lab=SELA}
C {lab_pin.sym} 340 270 0 0 {name=l95 lab=DB}
C {lab_pin.sym} 340 300 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MSWBP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l97 lab=MIR}
C {lab_pin.sym} 380 300 0 0 {name=l98 lab=SELA}
C {lab_pin.sym} 420 270 0 0 {name=l99 lab=DB}
C {lab_pin.sym} 420 300 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MSWBDN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l101 lab=DUM}
C {lab_pin.sym} 460 400 0 0 {name=l102 lab=SELA}
C {lab_pin.sym} 500 430 0 0 {name=l103 lab=DB}
C {lab_pin.sym} 500 400 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 400 0 0 {name=MSWBDN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l105 lab=DUM}
C {lab_pin.sym} 540 400 0 0 {name=l106 lab=SELA}
C {lab_pin.sym} 580 430 0 0 {name=l107 lab=DB}
C {lab_pin.sym} 580 400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 300 0 0 {name=MSWBDP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l109 lab=DUM}
C {lab_pin.sym} 460 300 0 0 {name=l110 lab=SELB}
C {lab_pin.sym} 500 270 0 0 {name=l111 lab=DB}
C {lab_pin.sym} 500 300 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 300 0 0 {name=MSWBDP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l113 lab=DUM}
C {lab_pin.sym} 540 300 0 0 {name=l114 lab=SELB}
C {lab_pin.sym} 580 270 0 0 {name=l115 lab=DB}
C {lab_pin.sym} 580 300 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MMIR1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l117 lab=MIR}
C {lab_pin.sym} -20 -200 0 0 {name=l118 lab=MIR}
C {lab_pin.sym} 20 -230 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=MMIR1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -170 0 0 {name=l121 lab=MIR}
C {lab_pin.sym} 60 -200 0 0 {name=l122 lab=MIR}
C {lab_pin.sym} 100 -230 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 100 -200 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDUM1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l125 lab=DUM}
C {lab_pin.sym} -20 0 0 0 {name=l126 lab=DUM}
C {lab_pin.sym} 20 -30 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 0 0 0 {name=MDUM1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l129 lab=DUM}
C {lab_pin.sym} 60 0 0 0 {name=l130 lab=DUM}
C {lab_pin.sym} 100 -30 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 0 {name=MMIR2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l133 lab=MIR}
C {lab_pin.sym} 140 -200 0 0 {name=l134 lab=MIR}
C {lab_pin.sym} 180 -230 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 0 {name=MMIR2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -170 0 0 {name=l137 lab=MIR}
C {lab_pin.sym} 220 -200 0 0 {name=l138 lab=MIR}
C {lab_pin.sym} 260 -230 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MDUM2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l141 lab=DUM}
C {lab_pin.sym} 140 0 0 0 {name=l142 lab=DUM}
C {lab_pin.sym} 180 -30 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MDUM2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l145 lab=DUM}
C {lab_pin.sym} 220 0 0 0 {name=l146 lab=DUM}
C {lab_pin.sym} 260 -30 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 0 {name=MMIR3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l149 lab=MIR}
C {lab_pin.sym} 300 -200 0 0 {name=l150 lab=MIR}
C {lab_pin.sym} 340 -230 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MMIR3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l153 lab=MIR}
C {lab_pin.sym} 380 -200 0 0 {name=l154 lab=MIR}
C {lab_pin.sym} 420 -230 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MDUM3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l157 lab=DUM}
C {lab_pin.sym} 300 0 0 0 {name=l158 lab=DUM}
C {lab_pin.sym} 340 -30 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MDUM3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l161 lab=DUM}
C {lab_pin.sym} 380 0 0 0 {name=l162 lab=DUM}
C {lab_pin.sym} 420 -30 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MMIR4_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=l165 lab=MIR}
C {lab_pin.sym} 460 -200 0 0 {name=l166 lab=MIR}
C {lab_pin.sym} 500 -230 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=MMIR4_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l169 lab=MIR}
C {lab_pin.sym} 540 -200 0 0 {name=l170 lab=MIR}
C {lab_pin.sym} 580 -230 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MDUM4_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l173 lab=DUM}
C {lab_pin.sym} 460 0 0 0 {name=l174 lab=DUM}
C {lab_pin.sym} 500 -30 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MDUM4_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l177 lab=DUM}
C {lab_pin.sym} 540 0 0 0 {name=l178 lab=DUM}
C {lab_pin.sym} 580 -30 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MP1_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l181 lab=OUT1}
C {lab_pin.sym} 780 800 0 0 {name=l182 lab=MIR}
C {lab_pin.sym} 820 770 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 800 0 0 {name=MP1_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l185 lab=OUT1}
C {lab_pin.sym} 860 800 0 0 {name=l186 lab=MIR}
C {lab_pin.sym} 900 770 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 900 800 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=MP1_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l189 lab=OUT1}
C {lab_pin.sym} 940 800 0 0 {name=l190 lab=MIR}
C {lab_pin.sym} 980 770 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 800 0 0 {name=MP1_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l193 lab=OUT1}
C {lab_pin.sym} 1020 800 0 0 {name=l194 lab=MIR}
C {lab_pin.sym} 1060 770 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1060 800 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 800 0 0 {name=MP1_3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l197 lab=OUT1}
C {lab_pin.sym} 1100 800 0 0 {name=l198 lab=MIR}
C {lab_pin.sym} 1140 770 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1140 800 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MP1_3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l201 lab=OUT1}
C {lab_pin.sym} 1180 800 0 0 {name=l202 lab=MIR}
C {lab_pin.sym} 1220 770 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN1_1 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l205 lab=OUT1}
C {lab_pin.sym} 780 1000 0 0 {name=l206 lab=REF1}
C {lab_pin.sym} 820 1030 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MN1_2 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l209 lab=OUT1}
C {lab_pin.sym} 940 1000 0 0 {name=l210 lab=REF1}
C {lab_pin.sym} 980 1030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MN1_3 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l213 lab=OUT1}
C {lab_pin.sym} 1100 1000 0 0 {name=l214 lab=REF1}
C {lab_pin.sym} 1140 1030 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1140 1000 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 800 0 0 {name=MP2_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l217 lab=OUT2}
C {lab_pin.sym} 1420 800 0 0 {name=l218 lab=MIR}
C {lab_pin.sym} 1460 770 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1460 800 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 800 0 0 {name=MP2_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 830 0 0 {name=l221 lab=OUT2}
C {lab_pin.sym} 1500 800 0 0 {name=l222 lab=MIR}
C {lab_pin.sym} 1540 770 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 1540 800 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MP2_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l225 lab=OUT2}
C {lab_pin.sym} 1580 800 0 0 {name=l226 lab=MIR}
C {lab_pin.sym} 1620 770 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 1620 800 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 800 0 0 {name=MP2_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l229 lab=OUT2}
C {lab_pin.sym} 1660 800 0 0 {name=l230 lab=MIR}
C {lab_pin.sym} 1700 770 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 1700 800 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 800 0 0 {name=MP2_3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l233 lab=OUT2}
C {lab_pin.sym} 1740 800 0 0 {name=l234 lab=MIR}
C {lab_pin.sym} 1780 770 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 800 0 0 {name=MP2_3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 830 0 0 {name=l237 lab=OUT2}
C {lab_pin.sym} 1820 800 0 0 {name=l238 lab=MIR}
C {lab_pin.sym} 1860 770 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1860 800 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MN2_1 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l241 lab=OUT2}
C {lab_pin.sym} 1420 1000 0 0 {name=l242 lab=REF2}
C {lab_pin.sym} 1460 1030 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1460 1000 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MN2_2 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l245 lab=OUT2}
C {lab_pin.sym} 1580 1000 0 0 {name=l246 lab=REF2}
C {lab_pin.sym} 1620 1030 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MN2_3 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l249 lab=OUT2}
C {lab_pin.sym} 1740 1000 0 0 {name=l250 lab=REF2}
C {lab_pin.sym} 1780 1030 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 800 0 0 {name=MP3_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 830 0 0 {name=l253 lab=OUT3}
C {lab_pin.sym} 2060 800 0 0 {name=l254 lab=MIR}
C {lab_pin.sym} 2100 770 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 2100 800 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 800 0 0 {name=MP3_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 830 0 0 {name=l257 lab=OUT3}
C {lab_pin.sym} 2140 800 0 0 {name=l258 lab=MIR}
C {lab_pin.sym} 2180 770 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 2180 800 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 800 0 0 {name=MP3_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 830 0 0 {name=l261 lab=OUT3}
C {lab_pin.sym} 2220 800 0 0 {name=l262 lab=MIR}
C {lab_pin.sym} 2260 770 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 2260 800 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 800 0 0 {name=MP3_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2340 830 0 0 {name=l265 lab=OUT3}
C {lab_pin.sym} 2300 800 0 0 {name=l266 lab=MIR}
C {lab_pin.sym} 2340 770 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 2340 800 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1000 0 0 {name=MN3_1 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l269 lab=OUT3}
C {lab_pin.sym} 2060 1000 0 0 {name=l270 lab=REF3}
C {lab_pin.sym} 2100 1030 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 2100 1000 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MN3_2 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l273 lab=OUT3}
C {lab_pin.sym} 2220 1000 0 0 {name=l274 lab=REF3}
C {lab_pin.sym} 2260 1030 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 2260 1000 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 800 0 0 {name=MP4_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 830 0 0 {name=l277 lab=OUT4}
C {lab_pin.sym} 2540 800 0 0 {name=l278 lab=MIR}
C {lab_pin.sym} 2580 770 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 2580 800 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 800 0 0 {name=MP4_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 830 0 0 {name=l281 lab=OUT4}
C {lab_pin.sym} 2620 800 0 0 {name=l282 lab=MIR}
C {lab_pin.sym} 2660 770 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 2660 800 0 0 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 800 0 0 {name=MP4_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 830 0 0 {name=l285 lab=OUT4}
C {lab_pin.sym} 2700 800 0 0 {name=l286 lab=MIR}
C {lab_pin.sym} 2740 770 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 2740 800 0 0 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 800 0 0 {name=MP4_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l289 lab=OUT4}
C {lab_pin.sym} 2780 800 0 0 {name=l290 lab=MIR}
C {lab_pin.sym} 2820 770 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 2820 800 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1000 0 0 {name=MN4_1 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 970 0 0 {name=l293 lab=OUT4}
C {lab_pin.sym} 2540 1000 0 0 {name=l294 lab=REF4}
C {lab_pin.sym} 2580 1030 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 2580 1000 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1000 0 0 {name=MN4_2 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 970 0 0 {name=l297 lab=OUT4}
C {lab_pin.sym} 2700 1000 0 0 {name=l298 lab=REF4}
C {lab_pin.sym} 2740 1030 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 2740 1000 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 800 0 0 {name=MP5_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 830 0 0 {name=l301 lab=OUT5}
C {lab_pin.sym} 3020 800 0 0 {name=l302 lab=MIR}
C {lab_pin.sym} 3060 770 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 3060 800 0 0 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 800 0 0 {name=MP5_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 830 0 0 {name=l305 lab=OUT5}
C {lab_pin.sym} 3100 800 0 0 {name=l306 lab=MIR}
C {lab_pin.sym} 3140 770 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 3140 800 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1000 0 0 {name=MN5_1 W=0.525 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 970 0 0 {name=l309 lab=OUT5}
C {lab_pin.sym} 3020 1000 0 0 {name=l310 lab=REF5}
C {lab_pin.sym} 3060 1030 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 3060 1000 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 800 0 0 {name=MP6_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 830 0 0 {name=l313 lab=OUT6}
C {lab_pin.sym} 3340 800 0 0 {name=l314 lab=MIR}
C {lab_pin.sym} 3380 770 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 3380 800 0 0 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 800 0 0 {name=MP6_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3460 830 0 0 {name=l317 lab=OUT6}
C {lab_pin.sym} 3420 800 0 0 {name=l318 lab=MIR}
C {lab_pin.sym} 3460 770 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 3460 800 0 0 {name=l320 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1000 0 0 {name=MN6_1 W=0.515 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 970 0 0 {name=l321 lab=OUT6}
C {lab_pin.sym} 3340 1000 0 0 {name=l322 lab=REF6}
C {lab_pin.sym} 3380 1030 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 3380 1000 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 800 0 0 {name=MP7_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3700 830 0 0 {name=l325 lab=OUT7}
C {lab_pin.sym} 3660 800 0 0 {name=l326 lab=MIR}
C {lab_pin.sym} 3700 770 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 3700 800 0 0 {name=l328 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 800 0 0 {name=MP7_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3780 830 0 0 {name=l329 lab=OUT7}
C {lab_pin.sym} 3740 800 0 0 {name=l330 lab=MIR}
C {lab_pin.sym} 3780 770 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 3780 800 0 0 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3680 1000 0 0 {name=MN7_1 W=0.51 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 970 0 0 {name=l333 lab=OUT7}
C {lab_pin.sym} 3660 1000 0 0 {name=l334 lab=REF7}
C {lab_pin.sym} 3700 1030 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 3700 1000 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MDUMMY_MIR_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 20 1170 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l340 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1200 0 0 {name=MDUMMY_MIR_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1230 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 140 1200 0 0 {name=l342 lab=VDD}
C {lab_pin.sym} 180 1170 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MDUMMY_DUM_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 20 1270 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l348 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1300 0 0 {name=MDUMMY_DUM_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1330 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 140 1300 0 0 {name=l350 lab=VDD}
C {lab_pin.sym} 180 1270 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l352 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDUMMY_INA_1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} 20 1430 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1400 0 0 {name=MDUMMY_INA_2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1370 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 140 1400 0 0 {name=l358 lab=VSS}
C {lab_pin.sym} 180 1430 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MDUMMY_INB_1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 20 1530 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1500 0 0 {name=MDUMMY_INB_2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1470 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 140 1500 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 180 1530 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 180 1500 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MDUMMY_N1_1 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l369 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 20 1630 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1600 0 0 {name=MDUMMY_N1_2 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1570 0 0 {name=l373 lab=OUT1}
C {lab_pin.sym} 140 1600 0 0 {name=l374 lab=VSS}
C {lab_pin.sym} 180 1630 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 180 1600 0 0 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MDUMMY_N2_1 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} -20 1700 0 0 {name=l378 lab=VSS}
C {lab_pin.sym} 20 1730 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1700 0 0 {name=MDUMMY_N2_2 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1670 0 0 {name=l381 lab=OUT2}
C {lab_pin.sym} 140 1700 0 0 {name=l382 lab=VSS}
C {lab_pin.sym} 180 1730 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 180 1700 0 0 {name=l384 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDUMMY_N3_1 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l386 lab=VSS}
C {lab_pin.sym} 20 1830 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l388 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1800 0 0 {name=MDUMMY_N3_2 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1770 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 140 1800 0 0 {name=l390 lab=VSS}
C {lab_pin.sym} 180 1830 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 180 1800 0 0 {name=l392 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MDUMMY_N4_1 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=l394 lab=VSS}
C {lab_pin.sym} 20 1930 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l396 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1900 0 0 {name=MDUMMY_N4_2 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1870 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 140 1900 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 180 1930 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 180 1900 0 0 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MDUMMY_N5_1 W=0.525 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 20 2030 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2000 0 0 {name=MDUMMY_N5_2 W=0.525 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1970 0 0 {name=l405 lab=OUT5}
C {lab_pin.sym} 140 2000 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 180 2030 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 180 2000 0 0 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MDUMMY_N6_1 W=0.515 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l410 lab=VSS}
C {lab_pin.sym} 20 2130 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l412 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2100 0 0 {name=MDUMMY_N6_2 W=0.515 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2070 0 0 {name=l413 lab=OUT6}
C {lab_pin.sym} 140 2100 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 180 2130 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 180 2100 0 0 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDUMMY_N7_1 W=0.51 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 20 2230 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2200 0 0 {name=MDUMMY_N7_2 W=0.51 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2170 0 0 {name=l421 lab=OUT7}
C {lab_pin.sym} 140 2200 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 180 2230 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 180 2200 0 0 {name=l424 lab=VSS}
