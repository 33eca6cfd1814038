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
C {ipin.sym} -400 440 0 0 {name=p12 lab=REF8}
C {opin.sym} -300 0 0 0 {name=p13 lab=OUT1}
C {opin.sym} -300 40 0 0 {name=p14 lab=OUT2}
C {opin.sym} -300 80 0 0 {name=p15 lab=OUT3}
C {opin.sym} -300 120 0 0 {name=p16 lab=OUT4}
C {opin.sym} -300 160 0 0 {name=p17 lab=OUT5}
C {opin.sym} -300 200 0 0 {name=p18 lab=OUT6}
C {opin.sym} -300 240 0 0 {name=p19 lab=OUT7}
C {opin.sym} -300 280 0 0 {name=p20 lab=OUT8}
C {iopin.sym} -200 0 0 0 {name=p21 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINA1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=DA}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=INA}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MINA2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l27 lab=DA}
C {lab_pin.sym} 140 600 0 0 {name=l28 lab=INA}
C {lab_pin.sym} 180 630 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MINA3 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l31 lab=DA}
C {lab_pin.sym} 300 600 0 0 {name=l32 lab=INA}
C {lab_pin.sym} 340 630 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MINA4 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l35 lab=DA}
C {lab_pin.sym} 460 600 0 0 {name=l36 lab=INA}
C {lab_pin.sym} 500 630 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MINB1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l39 lab=DB}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=INB}
C {lab_pin.sym} 660 630 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MINB2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=INB}
C {lab_pin.sym} 820 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MINB3 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l47 lab=DB}
C {lab_pin.sym} 940 600 0 0 {name=l48 lab=INB}
C {lab_pin.sym} 980 630 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MINB4 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 1100 600 0 0 {name=l52 lab=INB}
C {lab_pin.sym} 1140 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1140 600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSWAN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l55 lab=MIR}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=SELA}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=DA}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 400 0 0 {name=MSWAN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l59 lab=MIR}
C {lab_pin.sym} 60 400 0 0 {name=l60 lab=SELA}
C {lab_pin.sym} 100 430 0 0 {name=l61 lab=DA}
C {lab_pin.sym} 100 400 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MSWAP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l63 lab=MIR}
C {lab_pin.sym} -20 300 0 0 {name=l64 lab=SELB}
C {lab_pin.sym} 20 270 0 0 {name=l65 lab=DA}
C {lab_pin.sym} 20 300 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 300 0 0 {name=MSWAP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 330 0 0 {name=l67 lab=MIR}
C {lab_pin.sym} 60 300 0 0 {name=l68 lab=SELB}
C {lab_pin.sym} 100 270 0 0 {name=l69 lab=DA}
C {lab_pin.sym} 100 300 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=MSWADN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l71 lab=DUM}
C {lab_pin.sym} 140 400 0 0 {name=l72 lab=SELB}
C {lab_pin.sym} 180 430 0 0 {name=l73 lab=DA}
C {lab_pin.sym} 180 400 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MSWADN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l75 lab=DUM}
C {lab_pin.sym} 220 400 0 0 {name=l76 lab=SELB}
C {lab_pin.sym} 260 430 0 0 {name=l77 lab=DA}
C {lab_pin.sym} 260 400 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 300 0 0 {name=MSWADP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l79 lab=DUM}
C {lab_pin.sym} 140 300 0 0 {name=l80 lab=SELA}
C {lab_pin.sym} 180 270 0 0 {name=l81 lab=DA}
C {lab_pin.sym} 180 300 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 300 0 0 {name=MSWADP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 330 0 0 {name=l83 lab=DUM}
C {lab_pin.sym} 220 300 0 0 {name=l84 lab=SELA}
C {lab_pin.sym} 260 270 0 0 {name=l85 lab=DA}
C {lab_pin.sym} 260 300 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MSWBN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l87 lab=MIR}
C {lab_pin.sym} 300 400 0 0 {name=l88 lab=SELB}
C {lab_pin.sym} 340 430 0 0 {name=l89 lab=DB}
C {lab_pin.sym} 340 400 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MSWBN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l91 lab=MIR}
C {lab_pin.sym} 380 400 0 0 {name=l92 lab=SELB}
C {lab_pin.sym} 420 430 0 0 {name=l93 lab=DB}
C {lab_pin.sym} 420 400 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 0 0 {name=MSWBP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l95 lab=MIR}
C {lab_pin.sym} 300 300 0 0 {name=l96 lab=SELA}
C {lab_pin.sym} 340 270 0 0 {name=l97 lab=DB}
C {lab_pin.sym} 340 300 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MSWBP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l99 lab=MIR}
C {lab_pin.sym} 380 300 0 0 {name=l100 lab=SELA}
C {lab_pin.sym} 420 270 0 0 {name=l101 lab=DB}
C {lab_pin.sym} 420 300 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MSWBDN_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l103 lab=DUM}
C {lab_pin.sym} 460 400 0 0 {name=l104 lab=SELA}
C {lab_pin.sym} 500 430 0 0 {name=l105 lab=DB}
C {lab_pin.sym} 500 400 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 400 0 0 {name=MSWBDN_2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l107 lab=DUM}
C {lab_pin.sym} 540 400 0 0 {name=l108 lab=SELA}
C {lab_pin.sym} 580 430 0 0 {name=l109 lab=DB}
C {lab_pin.sym} 580 400 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 300 0 0 {name=MSWBDP_1 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l111 lab=DUM}
C {lab_pin.sym} 460 300 0 0 {name=l112 lab=SELB}
C {lab_pin.sym} 500 270 0 0 {name=l113 lab=DB}
C {lab_pin.sym} 500 300 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 300 0 0 {name=MSWBDP_2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l115 lab=DUM}
C {lab_pin.sym} 540 300 0 0 {name=l116 lab=SELB}
C {lab_pin.sym} 580 270 0 0 {name=l117 lab=DB}
C {lab_pin.sym} 580 300 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MMIR1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l119 lab=MIR}
C {lab_pin.sym} -20 -200 0 0 {name=l120 lab=MIR}
C {lab_pin.sym} 20 -230 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=MMIR1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -170 0 0 {name=l123 lab=MIR}
C {lab_pin.sym} 60 -200 0 0 {name=l124 lab=MIR}
C {lab_pin.sym} 100 -230 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 100 -200 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDUM1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l127 lab=DUM}
C {lab_pin.sym} -20 0 0 0 {name=l128 lab=DUM}
C {lab_pin.sym} 20 -30 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 0 0 0 {name=MDUM1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l131 lab=DUM}
C {lab_pin.sym} 60 0 0 0 {name=l132 lab=DUM}
C {lab_pin.sym} 100 -30 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 0 {name=MMIR2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l135 lab=MIR}
C {lab_pin.sym} 140 -200 0 0 {name=l136 lab=MIR}
C {lab_pin.sym} 180 -230 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 0 {name=MMIR2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -170 0 0 {name=l139 lab=MIR}
C {lab_pin.sym} 220 -200 0 0 {name=l140 lab=MIR}
C {lab_pin.sym} 260 -230 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MDUM2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l143 lab=DUM}
C {lab_pin.sym} 140 0 0 0 {name=l144 lab=DUM}
C {lab_pin.sym} 180 -30 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MDUM2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l147 lab=DUM}
C {lab_pin.sym} 220 0 0 0 {name=l148 lab=DUM}
C {lab_pin.sym} 260 -30 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 0 {name=MMIR3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l151 lab=MIR}
C {lab_pin.sym} 300 -200 0 0 {name=l152 lab=MIR}
C {lab_pin.sym} 340 -230 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MMIR3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l155 lab=MIR}
C {lab_pin.sym} 380 -200 0 0 {name=l156 lab=MIR}
C {lab_pin.sym} 420 -230 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MDUM3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l159 lab=DUM}
C {lab_pin.sym} 300 0 0 0 {name=l160 lab=DUM}
C {lab_pin.sym} 340 -30 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MDUM3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l163 lab=DUM}
C {lab_pin.sym} 380 0 0 0 {name=l164 lab=DUM}
C {lab_pin.sym} 420 -30 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MMIR4_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=l167 lab=MIR}
C {lab_pin.sym} 460 -200 0 0 {name=l168 lab=MIR}
C {lab_pin.sym} 500 -230 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=MMIR4_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l171 lab=MIR}
C {lab_pin.sym} 540 -200 0 0 {name=l172 lab=MIR}
C {lab_pin.sym} 580 -230 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MDUM4_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l175 lab=DUM}
C {lab_pin.sym} 460 0 0 0 {name=l176 lab=DUM}
C {lab_pin.sym} 500 -30 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MDUM4_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l179 lab=DUM}
C {lab_pin.sym} 540 0 0 0 {name=l180 lab=DUM}
C {lab_pin.sym} 580 -30 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MP1_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l183 lab=OUT1}
C {lab_pin.sym} 780 800 0 0 {name=l184 lab=MIR}
C {lab_pin.sym} 820 770 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 800 0 0 {name=MP1_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l187 lab=OUT1}
C {lab_pin.sym} 860 800 0 0 {name=l188 lab=MIR}
C {lab_pin.sym} 900 770 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 900 800 0 0 {name=l190 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=MP1_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l191 lab=OUT1}
C {lab_pin.sym} 940 800 0 0 {name=l192 lab=MIR}
C {lab_pin.sym} 980 770 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 800 0 0 {name=MP1_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l195 lab=OUT1}
C {lab_pin.sym} 1020 800 0 0 {name=l196 lab=MIR}
C {lab_pin.sym} 1060 770 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 1060 800 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 800 0 0 {name=MP1_3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l199 lab=OUT1}
C {lab_pin.sym} 1100 800 0 0 {name=l200 lab=MIR}
C {lab_pin.sym} 1140 770 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1140 800 0 0 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MP1_3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l203 lab=OUT1}
C {lab_pin.sym} 1180 800 0 0 {name=l204 lab=MIR}
C {lab_pin.sym} 1220 770 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 800 0 0 {name=MP1_4_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=l207 lab=OUT1}
C {lab_pin.sym} 1260 800 0 0 {name=l208 lab=MIR}
C {lab_pin.sym} 1300 770 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1300 800 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 800 0 0 {name=MP1_4_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 830 0 0 {name=l211 lab=OUT1}
C {lab_pin.sym} 1340 800 0 0 {name=l212 lab=MIR}
C {lab_pin.sym} 1380 770 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN1_1 W=0.58 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l215 lab=OUT1}
C {lab_pin.sym} 780 1000 0 0 {name=l216 lab=REF1}
C {lab_pin.sym} 820 1030 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MN1_2 W=0.58 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l219 lab=OUT1}
C {lab_pin.sym} 940 1000 0 0 {name=l220 lab=REF1}
C {lab_pin.sym} 980 1030 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MN1_3 W=0.58 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l223 lab=OUT1}
C {lab_pin.sym} 1100 1000 0 0 {name=l224 lab=REF1}
C {lab_pin.sym} 1140 1030 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1140 1000 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MN1_4 W=0.58 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l227 lab=OUT1}
C {lab_pin.sym} 1260 1000 0 0 {name=l228 lab=REF1}
C {lab_pin.sym} 1300 1030 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1300 1000 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MP2_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l231 lab=OUT2}
C {lab_pin.sym} 1580 800 0 0 {name=l232 lab=MIR}
C {lab_pin.sym} 1620 770 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1620 800 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 800 0 0 {name=MP2_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l235 lab=OUT2}
C {lab_pin.sym} 1660 800 0 0 {name=l236 lab=MIR}
C {lab_pin.sym} 1700 770 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1700 800 0 0 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 800 0 0 {name=MP2_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l239 lab=OUT2}
C {lab_pin.sym} 1740 800 0 0 {name=l240 lab=MIR}
C {lab_pin.sym} 1780 770 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l242 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 800 0 0 {name=MP2_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 830 0 0 {name=l243 lab=OUT2}
C {lab_pin.sym} 1820 800 0 0 {name=l244 lab=MIR}
C {lab_pin.sym} 1860 770 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1860 800 0 0 {name=l246 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 800 0 0 {name=MP2_3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 830 0 0 {name=l247 lab=OUT2}
C {lab_pin.sym} 1900 800 0 0 {name=l248 lab=MIR}
C {lab_pin.sym} 1940 770 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1940 800 0 0 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MP2_3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l251 lab=OUT2}
C {lab_pin.sym} 1980 800 0 0 {name=l252 lab=MIR}
C {lab_pin.sym} 2020 770 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 2020 800 0 0 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MN2_1 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l255 lab=OUT2}
C {lab_pin.sym} 1580 1000 0 0 {name=l256 lab=REF2}
C {lab_pin.sym} 1620 1030 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MN2_2 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l259 lab=OUT2}
C {lab_pin.sym} 1740 1000 0 0 {name=l260 lab=REF2}
C {lab_pin.sym} 1780 1030 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MN2_3 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 970 0 0 {name=l263 lab=OUT2}
C {lab_pin.sym} 1900 1000 0 0 {name=l264 lab=REF2}
C {lab_pin.sym} 1940 1030 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1940 1000 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 800 0 0 {name=MP3_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 830 0 0 {name=l267 lab=OUT3}
C {lab_pin.sym} 2220 800 0 0 {name=l268 lab=MIR}
C {lab_pin.sym} 2260 770 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 2260 800 0 0 {name=l270 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 800 0 0 {name=MP3_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2340 830 0 0 {name=l271 lab=OUT3}
C {lab_pin.sym} 2300 800 0 0 {name=l272 lab=MIR}
C {lab_pin.sym} 2340 770 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 2340 800 0 0 {name=l274 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=MP3_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l275 lab=OUT3}
C {lab_pin.sym} 2380 800 0 0 {name=l276 lab=MIR}
C {lab_pin.sym} 2420 770 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 2420 800 0 0 {name=l278 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 800 0 0 {name=MP3_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 830 0 0 {name=l279 lab=OUT3}
C {lab_pin.sym} 2460 800 0 0 {name=l280 lab=MIR}
C {lab_pin.sym} 2500 770 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 2500 800 0 0 {name=l282 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 800 0 0 {name=MP3_3_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 830 0 0 {name=l283 lab=OUT3}
C {lab_pin.sym} 2540 800 0 0 {name=l284 lab=MIR}
C {lab_pin.sym} 2580 770 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 2580 800 0 0 {name=l286 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 800 0 0 {name=MP3_3_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 830 0 0 {name=l287 lab=OUT3}
C {lab_pin.sym} 2620 800 0 0 {name=l288 lab=MIR}
C {lab_pin.sym} 2660 770 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 2660 800 0 0 {name=l290 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MN3_1 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l291 lab=OUT3}
C {lab_pin.sym} 2220 1000 0 0 {name=l292 lab=REF3}
C {lab_pin.sym} 2260 1030 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 2260 1000 0 0 {name=l294 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MN3_2 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l295 lab=OUT3}
C {lab_pin.sym} 2380 1000 0 0 {name=l296 lab=REF3}
C {lab_pin.sym} 2420 1030 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 2420 1000 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1000 0 0 {name=MN3_3 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 970 0 0 {name=l299 lab=OUT3}
C {lab_pin.sym} 2540 1000 0 0 {name=l300 lab=REF3}
C {lab_pin.sym} 2580 1030 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 2580 1000 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 800 0 0 {name=MP4_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 830 0 0 {name=l303 lab=OUT4}
C {lab_pin.sym} 2860 800 0 0 {name=l304 lab=MIR}
C {lab_pin.sym} 2900 770 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 2900 800 0 0 {name=l306 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 800 0 0 {name=MP4_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 830 0 0 {name=l307 lab=OUT4}
C {lab_pin.sym} 2940 800 0 0 {name=l308 lab=MIR}
C {lab_pin.sym} 2980 770 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 2980 800 0 0 {name=l310 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 800 0 0 {name=MP4_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 830 0 0 {name=l311 lab=OUT4}
C {lab_pin.sym} 3020 800 0 0 {name=l312 lab=MIR}
C {lab_pin.sym} 3060 770 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 3060 800 0 0 {name=l314 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 800 0 0 {name=MP4_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 830 0 0 {name=l315 lab=OUT4}
C {lab_pin.sym} 3100 800 0 0 {name=l316 lab=MIR}
C {lab_pin.sym} 3140 770 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 3140 800 0 0 {name=l318 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1000 0 0 {name=MN4_1 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 970 0 0 {name=l319 lab=OUT4}
C {lab_pin.sym} 2860 1000 0 0 {name=l320 lab=REF4}
C {lab_pin.sym} 2900 1030 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 2900 1000 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1000 0 0 {name=MN4_2 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 970 0 0 {name=l323 lab=OUT4}
C {lab_pin.sym} 3020 1000 0 0 {name=l324 lab=REF4}
C {lab_pin.sym} 3060 1030 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 3060 1000 0 0 {name=l326 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 800 0 0 {name=MP5_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 830 0 0 {name=l327 lab=OUT5}
C {lab_pin.sym} 3340 800 0 0 {name=l328 lab=MIR}
C {lab_pin.sym} 3380 770 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 3380 800 0 0 {name=l330 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 800 0 0 {name=MP5_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3460 830 0 0 {name=l331 lab=OUT5}
C {lab_pin.sym} 3420 800 0 0 {name=l332 lab=MIR}
C {lab_pin.sym} 3460 770 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 3460 800 0 0 {name=l334 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 800 0 0 {name=MP5_2_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3540 830 0 0 {name=l335 lab=OUT5}
C {lab_pin.sym} 3500 800 0 0 {name=l336 lab=MIR}
C {lab_pin.sym} 3540 770 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 3540 800 0 0 {name=l338 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 800 0 0 {name=MP5_2_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 830 0 0 {name=l339 lab=OUT5}
C {lab_pin.sym} 3580 800 0 0 {name=l340 lab=MIR}
C {lab_pin.sym} 3620 770 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 3620 800 0 0 {name=l342 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1000 0 0 {name=MN5_1 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 970 0 0 {name=l343 lab=OUT5}
C {lab_pin.sym} 3340 1000 0 0 {name=l344 lab=REF5}
C {lab_pin.sym} 3380 1030 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 3380 1000 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1000 0 0 {name=MN5_2 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 970 0 0 {name=l347 lab=OUT5}
C {lab_pin.sym} 3500 1000 0 0 {name=l348 lab=REF5}
C {lab_pin.sym} 3540 1030 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 3540 1000 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 800 0 0 {name=MP6_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 830 0 0 {name=l351 lab=OUT6}
C {lab_pin.sym} 3820 800 0 0 {name=l352 lab=MIR}
C {lab_pin.sym} 3860 770 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} 3860 800 0 0 {name=l354 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 800 0 0 {name=MP6_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 830 0 0 {name=l355 lab=OUT6}
C {lab_pin.sym} 3900 800 0 0 {name=l356 lab=MIR}
C {lab_pin.sym} 3940 770 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 3940 800 0 0 {name=l358 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1000 0 0 {name=MN6_1 W=0.525 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 970 0 0 {name=l359 lab=OUT6}
C {lab_pin.sym} 3820 1000 0 0 {name=l360 lab=REF6}
C {lab_pin.sym} 3860 1030 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 3860 1000 0 0 {name=l362 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 800 0 0 {name=MP7_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 830 0 0 {name=l363 lab=OUT7}
C {lab_pin.sym} 4140 800 0 0 {name=l364 lab=MIR}
C {lab_pin.sym} 4180 770 0 0 {name=l365 lab=VDD}
C {lab_pin.sym} 4180 800 0 0 {name=l366 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 800 0 0 {name=MP7_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4260 830 0 0 {name=l367 lab=OUT7}
C {lab_pin.sym} 4220 800 0 0 {name=l368 lab=MIR}
C {lab_pin.sym} 4260 770 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 4260 800 0 0 {name=l370 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4160 1000 0 0 {name=MN7_1 W=0.515 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 970 0 0 {name=l371 lab=OUT7}
C {lab_pin.sym} 4140 1000 0 0 {name=l372 lab=REF7}
C {lab_pin.sym} 4180 1030 0 0 {name=l373 lab=VSS}
C {lab_pin.sym} 4180 1000 0 0 {name=l374 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 800 0 0 {name=MP8_1_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4500 830 0 0 {name=l375 lab=OUT8}
C {lab_pin.sym} 4460 800 0 0 {name=l376 lab=MIR}
C {lab_pin.sym} 4500 770 0 0 {name=l377 lab=VDD}
C {lab_pin.sym} 4500 800 0 0 {name=l378 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 800 0 0 {name=MP8_1_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4580 830 0 0 {name=l379 lab=OUT8}
C {lab_pin.sym} 4540 800 0 0 {name=l380 lab=MIR}
C {lab_pin.sym} 4580 770 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 4580 800 0 0 {name=l382 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4480 1000 0 0 {name=MN8_1 W=0.51 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 970 0 0 {name=l383 lab=OUT8}
C {lab_pin.sym} 4460 1000 0 0 {name=l384 lab=REF8}
C {lab_pin.sym} 4500 1030 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 4500 1000 0 0 {name=l386 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MDUMMY_MIR_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l388 lab=VDD}
C {lab_pin.sym} 20 1170 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l390 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1200 0 0 {name=MDUMMY_MIR_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1230 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 140 1200 0 0 {name=l392 lab=VDD}
C {lab_pin.sym} 180 1170 0 0 {name=l393 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l394 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MDUMMY_DUM_1 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l395 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l396 lab=VDD}
C {lab_pin.sym} 20 1270 0 0 {name=l397 lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l398 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1300 0 0 {name=MDUMMY_DUM_2 W=0.75 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1330 0 0 {name=l399 lab=VDD}
C {lab_pin.sym} 140 1300 0 0 {name=l400 lab=VDD}
C {lab_pin.sym} 180 1270 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l402 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDUMMY_INA_1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l404 lab=VSS}
C {lab_pin.sym} 20 1430 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l406 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1400 0 0 {name=MDUMMY_INA_2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1370 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 140 1400 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 180 1430 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l410 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MDUMMY_INB_1 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l412 lab=VSS}
C {lab_pin.sym} 20 1530 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l414 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1500 0 0 {name=MDUMMY_INB_2 W=0.5 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1470 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 140 1500 0 0 {name=l416 lab=VSS}
C {lab_pin.sym} 180 1530 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 180 1500 0 0 {name=l418 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MDUMMY_N1_1 W=0.58 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l420 lab=VSS}
C {lab_pin.sym} 20 1630 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l422 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1600 0 0 {name=MDUMMY_N1_2 W=0.58 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1570 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 140 1600 0 0 {name=l424 lab=VSS}
C {lab_pin.sym} 180 1630 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 180 1600 0 0 {name=l426 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MDUMMY_N2_1 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} -20 1700 0 0 {name=l428 lab=VSS}
C {lab_pin.sym} 20 1730 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=l430 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1700 0 0 {name=MDUMMY_N2_2 W=0.565 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1670 0 0 {name=l431 lab=OUT2}
C {lab_pin.sym} 140 1700 0 0 {name=l432 lab=VSS}
C {lab_pin.sym} 180 1730 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 180 1700 0 0 {name=l434 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDUMMY_N3_1 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l436 lab=VSS}
C {lab_pin.sym} 20 1830 0 0 {name=l437 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l438 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1800 0 0 {name=MDUMMY_N3_2 W=0.555 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1770 0 0 {name=l439 lab=OUT3}
C {lab_pin.sym} 140 1800 0 0 {name=l440 lab=VSS}
C {lab_pin.sym} 180 1830 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 180 1800 0 0 {name=l442 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MDUMMY_N4_1 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=l444 lab=VSS}
C {lab_pin.sym} 20 1930 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l446 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1900 0 0 {name=MDUMMY_N4_2 W=0.54 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1870 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 140 1900 0 0 {name=l448 lab=VSS}
C {lab_pin.sym} 180 1930 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 180 1900 0 0 {name=l450 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MDUMMY_N5_1 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l452 lab=VSS}
C {lab_pin.sym} 20 2030 0 0 {name=l453 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l454 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2000 0 0 {name=MDUMMY_N5_2 W=0.53 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1970 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 140 2000 0 0 {name=l456 lab=VSS}
C {lab_pin.sym} 180 2030 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 180 2000 0 0 {name=l458 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MDUMMY_N6_1 W=0.525 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l460 lab=VSS}
C {lab_pin.sym} 20 2130 0 0 {name=l461 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l462 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2100 0 0 {name=MDUMMY_N6_2 W=0.525 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2070 0 0 {name=l463 lab=OUT6}
C {lab_pin.sym} 140 2100 0 0 {name=l464 lab=VSS}
C {lab_pin.sym} 180 2130 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 180 2100 0 0 {name=l466 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDUMMY_N7_1 W=0.515 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l467 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l468 lab=VSS}
C {lab_pin.sym} 20 2230 0 0 {name=l469 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l470 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2200 0 0 {name=MDUMMY_N7_2 W=0.515 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2170 0 0 {name=l471 lab=OUT7}
C {lab_pin.sym} 140 2200 0 0 {name=l472 lab=VSS}
C {lab_pin.sym} 180 2230 0 0 {name=l473 lab=VSS}
C {lab_pin.sym} 180 2200 0 0 {name=l474 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MDUMMY_N8_1 W=0.51 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l475 lab=VSS}
C {lab_pin.sym} -20 2300 0 0 {name=l476 lab=VSS}
C {lab_pin.sym} 20 2330 0 0 {name=l477 lab=VSS}
C {lab_pin.sym} 20 2300 0 0 {name=l478 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2300 0 0 {name=MDUMMY_N8_2 W=0.51 L=1.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2270 0 0 {name=l479 lab=OUT8}
C {lab_pin.sym} 140 2300 0 0 {name=l480 lab=VSS}
C {lab_pin.sym} 180 2330 0 0 {name=l481 lab=VSS}
C {lab_pin.sym} 180 2300 0 0 {name=l482 lab=VSS}
