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
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINA1 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=DA}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=INA}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MINA2 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l25 lab=DA}
C {lab_pin.sym} 140 600 0 0 {name=l26 lab=INA}
C {lab_pin.sym} 180 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MINA3 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 300 600 0 0 {name=l30 lab=INA}
C {lab_pin.sym} 340 630 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MINA4 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l33 lab=DA}
C {lab_pin.sym} 460 600 0 0 {name=l34 lab=INA}
C {lab_pin.sym} 500 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MINB1 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 620 600 0 0 {name=l38 lab=INB}
C {lab_pin.sym} 660 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MINB2 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=INB}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MINB3 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l45 lab=DB}
C {lab_pin.sym} 940 600 0 0 {name=l46 lab=INB}
C {lab_pin.sym} 980 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MINB4 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l49 lab=DB}
C {lab_pin.sym} 1100 600 0 0 {name=l50 lab=INB}
C {lab_pin.sym} 1140 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1140 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSWAN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l53 lab=MIR}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=SELA}
C {lab_pin.sym} 20 430 0 0 {name=l55 lab=DA}
C {lab_pin.sym} 20 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MSWAP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l57 lab=MIR}
C {lab_pin.sym} -20 300 0 0 {name=l58 lab=SELB}
C {lab_pin.sym} 20 270 0 0 {name=l59 lab=DA}
C {lab_pin.sym} 20 300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=MSWADN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l61 lab=DUM}
C {lab_pin.sym} 140 400 0 0 {name=l62 lab=SELB}
C {lab_pin.sym} 180 430 0 0 {name=l63 lab=DA}
C {lab_pin.sym} 180 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 300 0 0 {name=MSWADP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l65 lab=DUM}
C {lab_pin.sym} 140 300 0 0 {name=l66 lab=SELA}
C {lab_pin.sym} 180 270 0 0 {name=l67 lab=DA}
C {lab_pin.sym} 180 300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MSWBN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=MIR}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=SELB}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=DB}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 0 0 {name=MSWBP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l73 lab=MIR}
C {lab_pin.sym} 300 300 0 0 {name=l74 lab=SELA}
C {lab_pin.sym} 340 270 0 0 {name=l75 lab=DB}
C {lab_pin.sym} 340 300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MSWBDN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l77 lab=DUM}
C {lab_pin.sym} 460 400 0 0 {name=l78 lab=SELA}
C {lab_pin.sym} 500 430 0 0 {name=l79 lab=DB}
C {lab_pin.sym} 500 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 300 0 0 {name=MSWBDP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l81 lab=DUM}
C {lab_pin.sym} 460 300 0 0 {name=l82 lab=SELB}
C {lab_pin.sym} 500 270 0 0 {name=l83 lab=DB}
C {lab_pin.sym} 500 300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MMIR1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l85 lab=MIR}
C {lab_pin.sym} -20 -200 0 0 {name=l86 lab=MIR}
C {lab_pin.sym} 20 -230 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDUM1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l89 lab=DUM}
C {lab_pin.sym} -20 0 0 0 {name=l90 lab=DUM}
C {lab_pin.sym} 20 -30 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 0 {name=MMIR2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l93 lab=MIR}
C {lab_pin.sym} 140 -200 0 0 {name=l94 lab=MIR}
C {lab_pin.sym} 180 -230 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MDUM2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l97 lab=DUM}
C {lab_pin.sym} 140 0 0 0 {name=l98 lab=DUM}
C {lab_pin.sym} 180 -30 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 0 {name=MMIR3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l101 lab=MIR}
C {lab_pin.sym} 300 -200 0 0 {name=l102 lab=MIR}
C {lab_pin.sym} 340 -230 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MDUM3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l105 lab=DUM}
C {lab_pin.sym} 300 0 0 0 {name=l106 lab=DUM}
C {lab_pin.sym} 340 -30 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MMIR4 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=l109 lab=MIR}
C {lab_pin.sym} 460 -200 0 0 {name=l110 lab=MIR}
C {lab_pin.sym} 500 -230 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MDUM4 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l113 lab=DUM}
C {lab_pin.sym} 460 0 0 0 {name=l114 lab=DUM}
C {lab_pin.sym} 500 -30 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MP1_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l117 lab=OUT1}
C {lab_pin.sym} 780 800 0 0 {name=l118 lab=MIR}
C {lab_pin.sym} 820 770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=MP1_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l121 lab=OUT1}
C {lab_pin.sym} 940 800 0 0 {name=l122 lab=MIR}
C {lab_pin.sym} 980 770 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 800 0 0 {name=MP1_3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l125 lab=OUT1}
C {lab_pin.sym} 1100 800 0 0 {name=l126 lab=MIR}
C {lab_pin.sym} 1140 770 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1140 800 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN1_1 W=0.56 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=OUT1}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=REF1}
C {lab_pin.sym} 820 1030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MN1_2 W=0.56 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l133 lab=OUT1}
C {lab_pin.sym} 940 1000 0 0 {name=l134 lab=REF1}
C {lab_pin.sym} 980 1030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MN1_3 W=0.56 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l137 lab=OUT1}
C {lab_pin.sym} 1100 1000 0 0 {name=l138 lab=REF1}
C {lab_pin.sym} 1140 1030 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1140 1000 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 800 0 0 {name=MP2_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l141 lab=OUT2}
C {lab_pin.sym} 1420 800 0 0 {name=l142 lab=MIR}
C {lab_pin.sym} 1460 770 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1460 800 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MP2_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l145 lab=OUT2}
C {lab_pin.sym} 1580 800 0 0 {name=l146 lab=MIR}
C {lab_pin.sym} 1620 770 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1620 800 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 800 0 0 {name=MP2_3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l149 lab=OUT2}
C {lab_pin.sym} 1740 800 0 0 {name=l150 lab=MIR}
C {lab_pin.sym} 1780 770 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MN2_1 W=0.55 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l153 lab=OUT2}
C {lab_pin.sym} 1420 1000 0 0 {name=l154 lab=REF2}
C {lab_pin.sym} 1460 1030 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1460 1000 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MN2_2 W=0.55 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l157 lab=OUT2}
C {lab_pin.sym} 1580 1000 0 0 {name=l158 lab=REF2}
C {lab_pin.sym} 1620 1030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MN2_3 W=0.55 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l161 lab=OUT2}
C {lab_pin.sym} 1740 1000 0 0 {name=l162 lab=REF2}
C {lab_pin.sym} 1780 1030 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 800 0 0 {name=MP3_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 830 0 0 {name=l165 lab=OUT3}
C {lab_pin.sym} 2060 800 0 0 {name=l166 lab=MIR}
C {lab_pin.sym} 2100 770 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 2100 800 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 800 0 0 {name=MP3_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 830 0 0 {name=l169 lab=OUT3}
C {lab_pin.sym} 2220 800 0 0 {name=l170 lab=MIR}
C {lab_pin.sym} 2260 770 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 2260 800 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1000 0 0 {name=MN3_1 W=0.535 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l173 lab=OUT3}
C {lab_pin.sym} 2060 1000 0 0 {name=l174 lab=REF3}
C {lab_pin.sym} 2100 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2100 1000 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MN3_2 W=0.535 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l177 lab=OUT3}
C {lab_pin.sym} 2220 1000 0 0 {name=l178 lab=REF3}
C {lab_pin.sym} 2260 1030 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2260 1000 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 800 0 0 {name=MP4_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 830 0 0 {name=l181 lab=OUT4}
C {lab_pin.sym} 2540 800 0 0 {name=l182 lab=MIR}
C {lab_pin.sym} 2580 770 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 2580 800 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 800 0 0 {name=MP4_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 830 0 0 {name=l185 lab=OUT4}
C {lab_pin.sym} 2700 800 0 0 {name=l186 lab=MIR}
C {lab_pin.sym} 2740 770 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2740 800 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1000 0 0 {name=MN4_1 W=0.53 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 970 0 0 {name=l189 lab=OUT4}
C {lab_pin.sym} 2540 1000 0 0 {name=l190 lab=REF4}
C {lab_pin.sym} 2580 1030 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2580 1000 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1000 0 0 {name=MN4_2 W=0.53 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 970 0 0 {name=l193 lab=OUT4}
C {lab_pin.sym} 2700 1000 0 0 {name=l194 lab=REF4}
C {lab_pin.sym} 2740 1030 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2740 1000 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 800 0 0 {name=MP5_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 830 0 0 {name=l197 lab=OUT5}
C {lab_pin.sym} 3020 800 0 0 {name=l198 lab=MIR}
C {lab_pin.sym} 3060 770 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 3060 800 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1000 0 0 {name=MN5_1 W=0.52 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 970 0 0 {name=l201 lab=OUT5}
C {lab_pin.sym} 3020 1000 0 0 {name=l202 lab=REF5}
C {lab_pin.sym} 3060 1030 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 3060 1000 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 800 0 0 {name=MP6_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 830 0 0 {name=l205 lab=OUT6}
C {lab_pin.sym} 3340 800 0 0 {name=l206 lab=MIR}
C {lab_pin.sym} 3380 770 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 3380 800 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1000 0 0 {name=MN6_1 W=0.515 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 970 0 0 {name=l209 lab=OUT6}
C {lab_pin.sym} 3340 1000 0 0 {name=l210 lab=REF6}
C {lab_pin.sym} 3380 1030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 3380 1000 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 800 0 0 {name=MP7_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3700 830 0 0 {name=l213 lab=OUT7}
C {lab_pin.sym} 3660 800 0 0 {name=l214 lab=MIR}
C {lab_pin.sym} 3700 770 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 3700 800 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3680 1000 0 0 {name=MN7_1 W=0.505 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 970 0 0 {name=l217 lab=OUT7}
C {lab_pin.sym} 3660 1000 0 0 {name=l218 lab=REF7}
C {lab_pin.sym} 3700 1030 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 3700 1000 0 0 {name=l220 lab=VSS}
