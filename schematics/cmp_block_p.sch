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
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINA1 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=DA}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=INA}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MINA2 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l27 lab=DA}
C {lab_pin.sym} 140 600 0 0 {name=l28 lab=INA}
C {lab_pin.sym} 180 630 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MINA3 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l31 lab=DA}
C {lab_pin.sym} 300 600 0 0 {name=l32 lab=INA}
C {lab_pin.sym} 340 630 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MINA4 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l35 lab=DA}
C {lab_pin.sym} 460 600 0 0 {name=l36 lab=INA}
C {lab_pin.sym} 500 630 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MINB1 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l39 lab=DB}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=INB}
C {lab_pin.sym} 660 630 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MINB2 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=INB}
C {lab_pin.sym} 820 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MINB3 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l47 lab=DB}
C {lab_pin.sym} 940 600 0 0 {name=l48 lab=INB}
C {lab_pin.sym} 980 630 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MINB4 W=0.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 1100 600 0 0 {name=l52 lab=INB}
C {lab_pin.sym} 1140 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1140 600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSWAN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l55 lab=MIR}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=SELA}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=DA}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MSWAP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l59 lab=MIR}
C {lab_pin.sym} -20 300 0 0 {name=l60 lab=SELB}
C {lab_pin.sym} 20 270 0 0 {name=l61 lab=DA}
C {lab_pin.sym} 20 300 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=MSWADN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l63 lab=DUM}
C {lab_pin.sym} 140 400 0 0 {name=l64 lab=SELB}
C {lab_pin.sym} 180 430 0 0 {name=l65 lab=DA}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 300 0 0 {name=MSWADP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l67 lab=DUM}
C {lab_pin.sym} 140 300 0 0 {name=l68 lab=SELA}
C {lab_pin.sym} 180 270 0 0 {name=l69 lab=DA}
C {lab_pin.sym} 180 300 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MSWBN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l71 lab=MIR}
C {lab_pin.sym} 300 400 0 0 {name=l72 lab=SELB}
C {lab_pin.sym} 340 430 0 0 {name=l73 lab=DB}
C {lab_pin.sym} 340 400 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 0 0 {name=MSWBP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l75 lab=MIR}
C {lab_pin.sym} 300 300 0 0 {name=l76 lab=SELA}
C {lab_pin.sym} 340 270 0 0 {name=l77 lab=DB}
C {lab_pin.sym} 340 300 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MSWBDN W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l79 lab=DUM}
C {lab_pin.sym} 460 400 0 0 {name=l80 lab=SELA}
C {lab_pin.sym} 500 430 0 0 {name=l81 lab=DB}
C {lab_pin.sym} 500 400 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 300 0 0 {name=MSWBDP W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l83 lab=DUM}
C {lab_pin.sym} 460 300 0 0 {name=l84 lab=SELB}
C {lab_pin.sym} 500 270 0 0 {name=l85 lab=DB}
C {lab_pin.sym} 500 300 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MMIR1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l87 lab=MIR}
C {lab_pin.sym} -20 -200 0 0 {name=l88 lab=MIR}
C {lab_pin.sym} 20 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDUM1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l91 lab=DUM}
C {lab_pin.sym} -20 0 0 0 {name=l92 lab=DUM}
C {lab_pin.sym} 20 -30 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 0 {name=MMIR2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l95 lab=MIR}
C {lab_pin.sym} 140 -200 0 0 {name=l96 lab=MIR}
C {lab_pin.sym} 180 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MDUM2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l99 lab=DUM}
C {lab_pin.sym} 140 0 0 0 {name=l100 lab=DUM}
C {lab_pin.sym} 180 -30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 0 {name=MMIR3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l103 lab=MIR}
C {lab_pin.sym} 300 -200 0 0 {name=l104 lab=MIR}
C {lab_pin.sym} 340 -230 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MDUM3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l107 lab=DUM}
C {lab_pin.sym} 300 0 0 0 {name=l108 lab=DUM}
C {lab_pin.sym} 340 -30 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MMIR4 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=l111 lab=MIR}
C {lab_pin.sym} 460 -200 0 0 {name=l112 lab=MIR}
C {lab_pin.sym} 500 -230 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MDUM4 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l115 lab=DUM}
C {lab_pin.sym} 460 0 0 0 {name=l116 lab=DUM}
C {lab_pin.sym} 500 -30 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MP1_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l119 lab=OUT1}
C {lab_pin.sym} 780 800 0 0 {name=l120 lab=MIR}
C {lab_pin.sym} 820 770 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=MP1_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l123 lab=OUT1}
C {lab_pin.sym} 940 800 0 0 {name=l124 lab=MIR}
C {lab_pin.sym} 980 770 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 800 0 0 {name=MP1_3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l127 lab=OUT1}
C {lab_pin.sym} 1100 800 0 0 {name=l128 lab=MIR}
C {lab_pin.sym} 1140 770 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1140 800 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 800 0 0 {name=MP1_4 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=l131 lab=OUT1}
C {lab_pin.sym} 1260 800 0 0 {name=l132 lab=MIR}
C {lab_pin.sym} 1300 770 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1300 800 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN1_1 W=0.57 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l135 lab=OUT1}
C {lab_pin.sym} 780 1000 0 0 {name=l136 lab=REF1}
C {lab_pin.sym} 820 1030 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MN1_2 W=0.57 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l139 lab=OUT1}
C {lab_pin.sym} 940 1000 0 0 {name=l140 lab=REF1}
C {lab_pin.sym} 980 1030 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MN1_3 W=0.57 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l143 lab=OUT1}
C {lab_pin.sym} 1100 1000 0 0 {name=l144 lab=REF1}
C {lab_pin.sym} 1140 1030 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1140 1000 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MN1_4 W=0.57 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l147 lab=OUT1}
C {lab_pin.sym} 1260 1000 0 0 {name=l148 lab=REF1}
C {lab_pin.sym} 1300 1030 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1300 1000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MP2_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l151 lab=OUT2}
C {lab_pin.sym} 1580 800 0 0 {name=l152 lab=MIR}
C {lab_pin.sym} 1620 770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1620 800 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 800 0 0 {name=MP2_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l155 lab=OUT2}
C {lab_pin.sym} 1740 800 0 0 {name=l156 lab=MIR}
C {lab_pin.sym} 1780 770 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 800 0 0 {name=MP2_3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 830 0 0 {name=l159 lab=OUT2}
C {lab_pin.sym} 1900 800 0 0 {name=l160 lab=MIR}
C {lab_pin.sym} 1940 770 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1940 800 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MN2_1 W=0.56 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l163 lab=OUT2}
C {lab_pin.sym} 1580 1000 0 0 {name=l164 lab=REF2}
C {lab_pin.sym} 1620 1030 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MN2_2 W=0.56 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l167 lab=OUT2}
C {lab_pin.sym} 1740 1000 0 0 {name=l168 lab=REF2}
C {lab_pin.sym} 1780 1030 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MN2_3 W=0.56 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 970 0 0 {name=l171 lab=OUT2}
C {lab_pin.sym} 1900 1000 0 0 {name=l172 lab=REF2}
C {lab_pin.sym} 1940 1030 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1940 1000 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 800 0 0 {name=MP3_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 830 0 0 {name=l175 lab=OUT3}
C {lab_pin.sym} 2220 800 0 0 {name=l176 lab=MIR}
C {lab_pin.sym} 2260 770 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 2260 800 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=MP3_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l179 lab=OUT3}
C {lab_pin.sym} 2380 800 0 0 {name=l180 lab=MIR}
C {lab_pin.sym} 2420 770 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2420 800 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 800 0 0 {name=MP3_3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 830 0 0 {name=l183 lab=OUT3}
C {lab_pin.sym} 2540 800 0 0 {name=l184 lab=MIR}
C {lab_pin.sym} 2580 770 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2580 800 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MN3_1 W=0.55 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l187 lab=OUT3}
C {lab_pin.sym} 2220 1000 0 0 {name=l188 lab=REF3}
C {lab_pin.sym} 2260 1030 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2260 1000 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MN3_2 W=0.55 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l191 lab=OUT3}
C {lab_pin.sym} 2380 1000 0 0 {name=l192 lab=REF3}
C {lab_pin.sym} 2420 1030 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 2420 1000 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1000 0 0 {name=MN3_3 W=0.55 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 970 0 0 {name=l195 lab=OUT3}
C {lab_pin.sym} 2540 1000 0 0 {name=l196 lab=REF3}
C {lab_pin.sym} 2580 1030 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2580 1000 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 800 0 0 {name=MP4_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 830 0 0 {name=l199 lab=OUT4}
C {lab_pin.sym} 2860 800 0 0 {name=l200 lab=MIR}
C {lab_pin.sym} 2900 770 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 2900 800 0 0 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 800 0 0 {name=MP4_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 830 0 0 {name=l203 lab=OUT4}
C {lab_pin.sym} 3020 800 0 0 {name=l204 lab=MIR}
C {lab_pin.sym} 3060 770 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 3060 800 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1000 0 0 {name=MN4_1 W=0.535 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 970 0 0 {name=l207 lab=OUT4}
C {lab_pin.sym} 2860 1000 0 0 {name=l208 lab=REF4}
C {lab_pin.sym} 2900 1030 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 2900 1000 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1000 0 0 {name=MN4_2 W=0.535 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 970 0 0 {name=l211 lab=OUT4}
C {lab_pin.sym} 3020 1000 0 0 {name=l212 lab=REF4}
C {lab_pin.sym} 3060 1030 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 3060 1000 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 800 0 0 {name=MP5_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 830 0 0 {name=l215 lab=OUT5}
C {lab_pin.sym} 3340 800 0 0 {name=l216 lab=MIR}
C {lab_pin.sym} 3380 770 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 3380 800 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 800 0 0 {name=MP5_2 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3540 830 0 0 {name=l219 lab=OUT5}
C {lab_pin.sym} 3500 800 0 0 {name=l220 lab=MIR}
C {lab_pin.sym} 3540 770 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 3540 800 0 0 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1000 0 0 {name=MN5_1 W=0.53 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 970 0 0 {name=l223 lab=OUT5}
C {lab_pin.sym} 3340 1000 0 0 {name=l224 lab=REF5}
C {lab_pin.sym} 3380 1030 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 3380 1000 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1000 0 0 {name=MN5_2 W=0.53 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 970 0 0 {name=l227 lab=OUT5}
C {lab_pin.sym} 3500 1000 0 0 {name=l228 lab=REF5}
C {lab_pin.sym} 3540 1030 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 3540 1000 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 800 0 0 {name=MP6_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 830 0 0 {name=l231 lab=OUT6}
C {lab_pin.sym} 3820 800 0 0 {name=l232 lab=MIR}
C {lab_pin.sym} 3860 770 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 3860 800 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1000 0 0 {name=MN6_1 W=0.52 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 970 0 0 {name=l235 lab=OUT6}
C {lab_pin.sym} 3820 1000 0 0 {name=l236 lab=REF6}
C {lab_pin.sym} 3860 1030 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 3860 1000 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 800 0 0 {name=MP7_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 830 0 0 {name=l239 lab=OUT7}
C {lab_pin.sym} 4140 800 0 0 {name=l240 lab=MIR}
C {lab_pin.sym} 4180 770 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 4180 800 0 0 {name=l242 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4160 1000 0 0 {name=MN7_1 W=0.515 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 970 0 0 {name=l243 lab=OUT7}
C {lab_pin.sym} 4140 1000 0 0 {name=l244 lab=REF7}
C {lab_pin.sym} 4180 1030 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 4180 1000 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 800 0 0 {name=MP8_1 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4500 830 0 0 {name=l247 lab=OUT8}
C {lab_pin.sym} 4460 800 0 0 {name=l248 lab=MIR}
C {lab_pin.sym} 4500 770 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 4500 800 0 0 {name=l250 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4480 1000 0 0 {name=MN8_1 W=0.505 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 970 0 0 {name=l251 lab=OUT8}
C {lab_pin.sym} 4460 1000 0 0 {name=l252 lab=REF8}
C {lab_pin.sym} 4500 1030 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 4500 1000 0 0 {name=l254 lab=VSS}
