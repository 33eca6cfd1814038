v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py from schematics/tap_select.toml}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TAP16}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TAP17}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TAP18}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TAP19}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TAP20}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TAP21}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TAP22}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TAP23}
C {ipin.sym} -400 320 0 0 {name=p9 lab=S0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=S1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=S2}
C {opin.sym} -300 0 0 0 {name=p12 lab=CALREF}
C {iopin.sym} -200 0 0 0 {name=p13 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSELECT_INV_0_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=S0B}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=S0}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MSELECT_INV_0_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l19 lab=S0B}
C {lab_pin.sym} 140 0 0 0 {name=l20 lab=S0}
C {lab_pin.sym} 180 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MSELECT_INV_1_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l23 lab=S1B}
C {lab_pin.sym} 300 0 0 0 {name=l24 lab=S1}
C {lab_pin.sym} 340 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MSELECT_INV_1_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l27 lab=S1B}
C {lab_pin.sym} 460 0 0 0 {name=l28 lab=S1}
C {lab_pin.sym} 500 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MSELECT_INV_2_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l31 lab=S2B}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=S2}
C {lab_pin.sym} 660 30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSELECT_INV_2_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=S2B}
C {lab_pin.sym} 780 0 0 0 {name=l36 lab=S2}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MDECODE_0_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l39 lab=ENB0}
C {lab_pin.sym} 940 0 0 0 {name=l40 lab=S2B}
C {lab_pin.sym} 980 30 0 0 {name=l41 lab=DECODE_0_N1}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MDECODE_0_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l43 lab=DECODE_0_N1}
C {lab_pin.sym} 1100 0 0 0 {name=l44 lab=S1B}
C {lab_pin.sym} 1140 30 0 0 {name=l45 lab=DECODE_0_N2}
C {lab_pin.sym} 1140 0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MDECODE_0_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l47 lab=DECODE_0_N2}
C {lab_pin.sym} 1260 0 0 0 {name=l48 lab=S0B}
C {lab_pin.sym} 1300 30 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MDECODE_0_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l51 lab=ENB0}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=S2B}
C {lab_pin.sym} 1460 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MDECODE_0_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l55 lab=ENB0}
C {lab_pin.sym} -20 200 0 0 {name=l56 lab=S1B}
C {lab_pin.sym} 20 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=MDECODE_0_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l59 lab=ENB0}
C {lab_pin.sym} 140 200 0 0 {name=l60 lab=S0B}
C {lab_pin.sym} 180 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MENABLE_0_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l63 lab=EN0}
C {lab_pin.sym} 300 200 0 0 {name=l64 lab=ENB0}
C {lab_pin.sym} 340 230 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 340 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MENABLE_0_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l67 lab=EN0}
C {lab_pin.sym} 460 200 0 0 {name=l68 lab=ENB0}
C {lab_pin.sym} 500 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MDECODE_1_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l71 lab=ENB1}
C {lab_pin.sym} 620 200 0 0 {name=l72 lab=S2B}
C {lab_pin.sym} 660 230 0 0 {name=l73 lab=DECODE_1_N1}
C {lab_pin.sym} 660 200 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MDECODE_1_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l75 lab=DECODE_1_N1}
C {lab_pin.sym} 780 200 0 0 {name=l76 lab=S1B}
C {lab_pin.sym} 820 230 0 0 {name=l77 lab=DECODE_1_N2}
C {lab_pin.sym} 820 200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MDECODE_1_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l79 lab=DECODE_1_N2}
C {lab_pin.sym} 940 200 0 0 {name=l80 lab=S0}
C {lab_pin.sym} 980 230 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 200 0 0 {name=MDECODE_1_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l83 lab=ENB1}
C {lab_pin.sym} 1100 200 0 0 {name=l84 lab=S2B}
C {lab_pin.sym} 1140 170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1140 200 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MDECODE_1_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l87 lab=ENB1}
C {lab_pin.sym} 1260 200 0 0 {name=l88 lab=S1B}
C {lab_pin.sym} 1300 170 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1300 200 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MDECODE_1_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l91 lab=ENB1}
C {lab_pin.sym} 1420 200 0 0 {name=l92 lab=S0}
C {lab_pin.sym} 1460 170 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1460 200 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MENABLE_1_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l95 lab=EN1}
C {lab_pin.sym} -20 400 0 0 {name=l96 lab=ENB1}
C {lab_pin.sym} 20 430 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MENABLE_1_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 430 0 0 {name=l99 lab=EN1}
C {lab_pin.sym} 140 400 0 0 {name=l100 lab=ENB1}
C {lab_pin.sym} 180 370 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MDECODE_2_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l103 lab=ENB2}
C {lab_pin.sym} 300 400 0 0 {name=l104 lab=S2B}
C {lab_pin.sym} 340 430 0 0 {name=l105 lab=DECODE_2_N1}
C {lab_pin.sym} 340 400 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MDECODE_2_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l107 lab=DECODE_2_N1}
C {lab_pin.sym} 460 400 0 0 {name=l108 lab=S1}
C {lab_pin.sym} 500 430 0 0 {name=l109 lab=DECODE_2_N2}
C {lab_pin.sym} 500 400 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MDECODE_2_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l111 lab=DECODE_2_N2}
C {lab_pin.sym} 620 400 0 0 {name=l112 lab=S0B}
C {lab_pin.sym} 660 430 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MDECODE_2_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l115 lab=ENB2}
C {lab_pin.sym} 780 400 0 0 {name=l116 lab=S2B}
C {lab_pin.sym} 820 370 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MDECODE_2_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l119 lab=ENB2}
C {lab_pin.sym} 940 400 0 0 {name=l120 lab=S1}
C {lab_pin.sym} 980 370 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MDECODE_2_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 430 0 0 {name=l123 lab=ENB2}
C {lab_pin.sym} 1100 400 0 0 {name=l124 lab=S0B}
C {lab_pin.sym} 1140 370 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1140 400 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MENABLE_2_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l127 lab=EN2}
C {lab_pin.sym} 1260 400 0 0 {name=l128 lab=ENB2}
C {lab_pin.sym} 1300 430 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MENABLE_2_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l131 lab=EN2}
C {lab_pin.sym} 1420 400 0 0 {name=l132 lab=ENB2}
C {lab_pin.sym} 1460 370 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1460 400 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDECODE_3_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l135 lab=ENB3}
C {lab_pin.sym} -20 600 0 0 {name=l136 lab=S2B}
C {lab_pin.sym} 20 630 0 0 {name=l137 lab=DECODE_3_N1}
C {lab_pin.sym} 20 600 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MDECODE_3_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l139 lab=DECODE_3_N1}
C {lab_pin.sym} 140 600 0 0 {name=l140 lab=S1}
C {lab_pin.sym} 180 630 0 0 {name=l141 lab=DECODE_3_N2}
C {lab_pin.sym} 180 600 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MDECODE_3_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l143 lab=DECODE_3_N2}
C {lab_pin.sym} 300 600 0 0 {name=l144 lab=S0}
C {lab_pin.sym} 340 630 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MDECODE_3_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l147 lab=ENB3}
C {lab_pin.sym} 460 600 0 0 {name=l148 lab=S2B}
C {lab_pin.sym} 500 570 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=MDECODE_3_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l151 lab=ENB3}
C {lab_pin.sym} 620 600 0 0 {name=l152 lab=S1}
C {lab_pin.sym} 660 570 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 660 600 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MDECODE_3_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l155 lab=ENB3}
C {lab_pin.sym} 780 600 0 0 {name=l156 lab=S0}
C {lab_pin.sym} 820 570 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MENABLE_3_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l159 lab=EN3}
C {lab_pin.sym} 940 600 0 0 {name=l160 lab=ENB3}
C {lab_pin.sym} 980 630 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 600 0 0 {name=MENABLE_3_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 630 0 0 {name=l163 lab=EN3}
C {lab_pin.sym} 1100 600 0 0 {name=l164 lab=ENB3}
C {lab_pin.sym} 1140 570 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1140 600 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MDECODE_4_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l167 lab=ENB4}
C {lab_pin.sym} 1260 600 0 0 {name=l168 lab=S2}
C {lab_pin.sym} 1300 630 0 0 {name=l169 lab=DECODE_4_N1}
C {lab_pin.sym} 1300 600 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MDECODE_4_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l171 lab=DECODE_4_N1}
C {lab_pin.sym} 1420 600 0 0 {name=l172 lab=S1B}
C {lab_pin.sym} 1460 630 0 0 {name=l173 lab=DECODE_4_N2}
C {lab_pin.sym} 1460 600 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDECODE_4_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l175 lab=DECODE_4_N2}
C {lab_pin.sym} -20 800 0 0 {name=l176 lab=S0B}
C {lab_pin.sym} 20 830 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 800 0 0 {name=MDECODE_4_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 830 0 0 {name=l179 lab=ENB4}
C {lab_pin.sym} 140 800 0 0 {name=l180 lab=S2}
C {lab_pin.sym} 180 770 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=MDECODE_4_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 830 0 0 {name=l183 lab=ENB4}
C {lab_pin.sym} 300 800 0 0 {name=l184 lab=S1B}
C {lab_pin.sym} 340 770 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 340 800 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MDECODE_4_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 830 0 0 {name=l187 lab=ENB4}
C {lab_pin.sym} 460 800 0 0 {name=l188 lab=S0B}
C {lab_pin.sym} 500 770 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 500 800 0 0 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MENABLE_4_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l191 lab=EN4}
C {lab_pin.sym} 620 800 0 0 {name=l192 lab=ENB4}
C {lab_pin.sym} 660 830 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MENABLE_4_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l195 lab=EN4}
C {lab_pin.sym} 780 800 0 0 {name=l196 lab=ENB4}
C {lab_pin.sym} 820 770 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MDECODE_5_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l199 lab=ENB5}
C {lab_pin.sym} 940 800 0 0 {name=l200 lab=S2}
C {lab_pin.sym} 980 830 0 0 {name=l201 lab=DECODE_5_N1}
C {lab_pin.sym} 980 800 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MDECODE_5_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l203 lab=DECODE_5_N1}
C {lab_pin.sym} 1100 800 0 0 {name=l204 lab=S1B}
C {lab_pin.sym} 1140 830 0 0 {name=l205 lab=DECODE_5_N2}
C {lab_pin.sym} 1140 800 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=MDECODE_5_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l207 lab=DECODE_5_N2}
C {lab_pin.sym} 1260 800 0 0 {name=l208 lab=S0}
C {lab_pin.sym} 1300 830 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1300 800 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=MDECODE_5_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l211 lab=ENB5}
C {lab_pin.sym} 1420 800 0 0 {name=l212 lab=S2}
C {lab_pin.sym} 1460 770 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1460 800 0 0 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MDECODE_5_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l215 lab=ENB5}
C {lab_pin.sym} -20 1000 0 0 {name=l216 lab=S1B}
C {lab_pin.sym} 20 970 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 1000 0 0 {name=MDECODE_5_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1030 0 0 {name=l219 lab=ENB5}
C {lab_pin.sym} 140 1000 0 0 {name=l220 lab=S0}
C {lab_pin.sym} 180 970 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=MENABLE_5_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l223 lab=EN5}
C {lab_pin.sym} 300 1000 0 0 {name=l224 lab=ENB5}
C {lab_pin.sym} 340 1030 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 340 1000 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=MENABLE_5_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=l227 lab=EN5}
C {lab_pin.sym} 460 1000 0 0 {name=l228 lab=ENB5}
C {lab_pin.sym} 500 970 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l230 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=MDECODE_6_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l231 lab=ENB6}
C {lab_pin.sym} 620 1000 0 0 {name=l232 lab=S2}
C {lab_pin.sym} 660 1030 0 0 {name=l233 lab=DECODE_6_N1}
C {lab_pin.sym} 660 1000 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MDECODE_6_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l235 lab=DECODE_6_N1}
C {lab_pin.sym} 780 1000 0 0 {name=l236 lab=S1}
C {lab_pin.sym} 820 1030 0 0 {name=l237 lab=DECODE_6_N2}
C {lab_pin.sym} 820 1000 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MDECODE_6_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l239 lab=DECODE_6_N2}
C {lab_pin.sym} 940 1000 0 0 {name=l240 lab=S0B}
C {lab_pin.sym} 980 1030 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=MDECODE_6_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1030 0 0 {name=l243 lab=ENB6}
C {lab_pin.sym} 1100 1000 0 0 {name=l244 lab=S2}
C {lab_pin.sym} 1140 970 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1140 1000 0 0 {name=l246 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1000 0 0 {name=MDECODE_6_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1030 0 0 {name=l247 lab=ENB6}
C {lab_pin.sym} 1260 1000 0 0 {name=l248 lab=S1}
C {lab_pin.sym} 1300 970 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1300 1000 0 0 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=MDECODE_6_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l251 lab=ENB6}
C {lab_pin.sym} 1420 1000 0 0 {name=l252 lab=S0B}
C {lab_pin.sym} 1460 970 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1460 1000 0 0 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MENABLE_6_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l255 lab=EN6}
C {lab_pin.sym} -20 1200 0 0 {name=l256 lab=ENB6}
C {lab_pin.sym} 20 1230 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 1200 0 0 {name=MENABLE_6_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1230 0 0 {name=l259 lab=EN6}
C {lab_pin.sym} 140 1200 0 0 {name=l260 lab=ENB6}
C {lab_pin.sym} 180 1170 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l262 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MDECODE_7_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l263 lab=ENB7}
C {lab_pin.sym} 300 1200 0 0 {name=l264 lab=S2}
C {lab_pin.sym} 340 1230 0 0 {name=l265 lab=DECODE_7_N1}
C {lab_pin.sym} 340 1200 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=MDECODE_7_N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l267 lab=DECODE_7_N1}
C {lab_pin.sym} 460 1200 0 0 {name=l268 lab=S1}
C {lab_pin.sym} 500 1230 0 0 {name=l269 lab=DECODE_7_N2}
C {lab_pin.sym} 500 1200 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MDECODE_7_N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l271 lab=DECODE_7_N2}
C {lab_pin.sym} 620 1200 0 0 {name=l272 lab=S0}
C {lab_pin.sym} 660 1230 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 660 1200 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MDECODE_7_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l275 lab=ENB7}
C {lab_pin.sym} 780 1200 0 0 {name=l276 lab=S2}
C {lab_pin.sym} 820 1170 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l278 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MDECODE_7_P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1230 0 0 {name=l279 lab=ENB7}
C {lab_pin.sym} 940 1200 0 0 {name=l280 lab=S1}
C {lab_pin.sym} 980 1170 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l282 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1200 0 0 {name=MDECODE_7_P3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1230 0 0 {name=l283 lab=ENB7}
C {lab_pin.sym} 1100 1200 0 0 {name=l284 lab=S0}
C {lab_pin.sym} 1140 1170 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 1140 1200 0 0 {name=l286 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MENABLE_7_N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l287 lab=EN7}
C {lab_pin.sym} 1260 1200 0 0 {name=l288 lab=ENB7}
C {lab_pin.sym} 1300 1230 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 1300 1200 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=MENABLE_7_P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 0 {name=l291 lab=EN7}
C {lab_pin.sym} 1420 1200 0 0 {name=l292 lab=ENB7}
C {lab_pin.sym} 1460 1170 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 1460 1200 0 0 {name=l294 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MPASS_0_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l295 lab=CALREF}
C {lab_pin.sym} -20 1400 0 0 {name=l296 lab=EN0}
C {lab_pin.sym} 20 1430 0 0 {name=l297 lab=TAP16}
C {lab_pin.sym} 20 1400 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1400 0 0 {name=MPASS_0_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1430 0 0 {name=l299 lab=CALREF}
C {lab_pin.sym} 140 1400 0 0 {name=l300 lab=ENB0}
C {lab_pin.sym} 180 1370 0 0 {name=l301 lab=TAP16}
C {lab_pin.sym} 180 1400 0 0 {name=l302 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1400 0 0 {name=MPASS_1_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1370 0 0 {name=l303 lab=CALREF}
C {lab_pin.sym} 300 1400 0 0 {name=l304 lab=EN1}
C {lab_pin.sym} 340 1430 0 0 {name=l305 lab=TAP17}
C {lab_pin.sym} 340 1400 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1400 0 0 {name=MPASS_1_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1430 0 0 {name=l307 lab=CALREF}
C {lab_pin.sym} 460 1400 0 0 {name=l308 lab=ENB1}
C {lab_pin.sym} 500 1370 0 0 {name=l309 lab=TAP17}
C {lab_pin.sym} 500 1400 0 0 {name=l310 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1400 0 0 {name=MPASS_2_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=l311 lab=CALREF}
C {lab_pin.sym} 620 1400 0 0 {name=l312 lab=EN2}
C {lab_pin.sym} 660 1430 0 0 {name=l313 lab=TAP18}
C {lab_pin.sym} 660 1400 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MPASS_2_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l315 lab=CALREF}
C {lab_pin.sym} 780 1400 0 0 {name=l316 lab=ENB2}
C {lab_pin.sym} 820 1370 0 0 {name=l317 lab=TAP18}
C {lab_pin.sym} 820 1400 0 0 {name=l318 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1400 0 0 {name=MPASS_3_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l319 lab=CALREF}
C {lab_pin.sym} 940 1400 0 0 {name=l320 lab=EN3}
C {lab_pin.sym} 980 1430 0 0 {name=l321 lab=TAP19}
C {lab_pin.sym} 980 1400 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1400 0 0 {name=MPASS_3_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1430 0 0 {name=l323 lab=CALREF}
C {lab_pin.sym} 1100 1400 0 0 {name=l324 lab=ENB3}
C {lab_pin.sym} 1140 1370 0 0 {name=l325 lab=TAP19}
C {lab_pin.sym} 1140 1400 0 0 {name=l326 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1400 0 0 {name=MPASS_4_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l327 lab=CALREF}
C {lab_pin.sym} 1260 1400 0 0 {name=l328 lab=EN4}
C {lab_pin.sym} 1300 1430 0 0 {name=l329 lab=TAP20}
C {lab_pin.sym} 1300 1400 0 0 {name=l330 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1400 0 0 {name=MPASS_4_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1430 0 0 {name=l331 lab=CALREF}
C {lab_pin.sym} 1420 1400 0 0 {name=l332 lab=ENB4}
C {lab_pin.sym} 1460 1370 0 0 {name=l333 lab=TAP20}
C {lab_pin.sym} 1460 1400 0 0 {name=l334 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MPASS_5_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l335 lab=CALREF}
C {lab_pin.sym} -20 1600 0 0 {name=l336 lab=EN5}
C {lab_pin.sym} 20 1630 0 0 {name=l337 lab=TAP21}
C {lab_pin.sym} 20 1600 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1600 0 0 {name=MPASS_5_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1630 0 0 {name=l339 lab=CALREF}
C {lab_pin.sym} 140 1600 0 0 {name=l340 lab=ENB5}
C {lab_pin.sym} 180 1570 0 0 {name=l341 lab=TAP21}
C {lab_pin.sym} 180 1600 0 0 {name=l342 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1600 0 0 {name=MPASS_6_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1570 0 0 {name=l343 lab=CALREF}
C {lab_pin.sym} 300 1600 0 0 {name=l344 lab=EN6}
C {lab_pin.sym} 340 1630 0 0 {name=l345 lab=TAP22}
C {lab_pin.sym} 340 1600 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1600 0 0 {name=MPASS_6_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1630 0 0 {name=l347 lab=CALREF}
C {lab_pin.sym} 460 1600 0 0 {name=l348 lab=ENB6}
C {lab_pin.sym} 500 1570 0 0 {name=l349 lab=TAP22}
C {lab_pin.sym} 500 1600 0 0 {name=l350 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1600 0 0 {name=MPASS_7_N1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=l351 lab=CALREF}
C {lab_pin.sym} 620 1600 0 0 {name=l352 lab=EN7}
C {lab_pin.sym} 660 1630 0 0 {name=l353 lab=TAP23}
C {lab_pin.sym} 660 1600 0 0 {name=l354 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MPASS_7_P1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l355 lab=CALREF}
C {lab_pin.sym} 780 1600 0 0 {name=l356 lab=ENB7}
C {lab_pin.sym} 820 1570 0 0 {name=l357 lab=TAP23}
C {lab_pin.sym} 820 1600 0 0 {name=l358 lab=VDD}
