v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py from schematics/ladder.toml}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=TAP16}
C {opin.sym} -300 40 0 0 {name=p2 lab=TAP17}
C {opin.sym} -300 80 0 0 {name=p3 lab=TAP18}
C {opin.sym} -300 120 0 0 {name=p4 lab=TAP19}
C {opin.sym} -300 160 0 0 {name=p5 lab=TAP20}
C {opin.sym} -300 200 0 0 {name=p6 lab=TAP21}
C {opin.sym} -300 240 0 0 {name=p7 lab=TAP22}
C {opin.sym} -300 280 0 0 {name=p8 lab=TAP23}
C {iopin.sym} -200 0 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 160 0 0 0 {name=R1 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 160 30 0 0 {name=l12 lab=N1}
C {lab_pin.sym} 140 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 0 0 0 {name=R2 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=N2}
C {lab_pin.sym} 300 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 480 0 0 0 {name=R3 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l17 lab=N2}
C {lab_pin.sym} 480 30 0 0 {name=l18 lab=N3}
C {lab_pin.sym} 460 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 0 0 0 {name=R4 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l20 lab=N3}
C {lab_pin.sym} 640 30 0 0 {name=l21 lab=N4}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 0 0 0 {name=R5 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=N4}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=N5}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 0 0 0 {name=R6 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l26 lab=N5}
C {lab_pin.sym} 960 30 0 0 {name=l27 lab=N6}
C {lab_pin.sym} 940 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1120 0 0 0 {name=R7 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l29 lab=N6}
C {lab_pin.sym} 1120 30 0 0 {name=l30 lab=N7}
C {lab_pin.sym} 1100 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 0 0 0 {name=R8 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l32 lab=N7}
C {lab_pin.sym} 1280 30 0 0 {name=l33 lab=N8}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1440 0 0 0 {name=R9 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l35 lab=N8}
C {lab_pin.sym} 1440 30 0 0 {name=l36 lab=N9}
C {lab_pin.sym} 1420 0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 0 0 0 {name=R10 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l38 lab=N9}
C {lab_pin.sym} 1600 30 0 0 {name=l39 lab=N10}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1760 0 0 0 {name=R11 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l41 lab=N10}
C {lab_pin.sym} 1760 30 0 0 {name=l42 lab=N11}
C {lab_pin.sym} 1740 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 0 0 0 {name=R12 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l44 lab=N11}
C {lab_pin.sym} 1920 30 0 0 {name=l45 lab=N12}
C {lab_pin.sym} 1900 0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 0 0 0 {name=R13 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l47 lab=N12}
C {lab_pin.sym} 2080 30 0 0 {name=l48 lab=N13}
C {lab_pin.sym} 2060 0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 0 0 0 {name=R14 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l50 lab=N13}
C {lab_pin.sym} 2240 30 0 0 {name=l51 lab=N14}
C {lab_pin.sym} 2220 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2400 0 0 0 {name=R15 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l53 lab=N14}
C {lab_pin.sym} 2400 30 0 0 {name=l54 lab=N15}
C {lab_pin.sym} 2380 0 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2560 0 0 0 {name=R16 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l56 lab=N15}
C {lab_pin.sym} 2560 30 0 0 {name=l57 lab=TAP16}
C {lab_pin.sym} 2540 0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2720 0 0 0 {name=R17 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l59 lab=TAP16}
C {lab_pin.sym} 2720 30 0 0 {name=l60 lab=TAP17}
C {lab_pin.sym} 2700 0 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2880 0 0 0 {name=R18 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l62 lab=TAP17}
C {lab_pin.sym} 2880 30 0 0 {name=l63 lab=TAP18}
C {lab_pin.sym} 2860 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 3040 0 0 0 {name=R19 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 -30 0 0 {name=l65 lab=TAP18}
C {lab_pin.sym} 3040 30 0 0 {name=l66 lab=TAP19}
C {lab_pin.sym} 3020 0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 3200 0 0 0 {name=R20 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l68 lab=TAP19}
C {lab_pin.sym} 3200 30 0 0 {name=l69 lab=TAP20}
C {lab_pin.sym} 3180 0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 3360 0 0 0 {name=R21 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 -30 0 0 {name=l71 lab=TAP20}
C {lab_pin.sym} 3360 30 0 0 {name=l72 lab=TAP21}
C {lab_pin.sym} 3340 0 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 3520 0 0 0 {name=R22 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l74 lab=TAP21}
C {lab_pin.sym} 3520 30 0 0 {name=l75 lab=TAP22}
C {lab_pin.sym} 3500 0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 3680 0 0 0 {name=R23 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3680 -30 0 0 {name=l77 lab=TAP22}
C {lab_pin.sym} 3680 30 0 0 {name=l78 lab=TAP23}
C {lab_pin.sym} 3660 0 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 3840 0 0 0 {name=R24 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 -30 0 0 {name=l80 lab=TAP23}
C {lab_pin.sym} 3840 30 0 0 {name=l81 lab=N24}
C {lab_pin.sym} 3820 0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4000 0 0 0 {name=R25 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 0 0 {name=l83 lab=N24}
C {lab_pin.sym} 4000 30 0 0 {name=l84 lab=N25}
C {lab_pin.sym} 3980 0 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4160 0 0 0 {name=R26 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4160 -30 0 0 {name=l86 lab=N25}
C {lab_pin.sym} 4160 30 0 0 {name=l87 lab=N26}
C {lab_pin.sym} 4140 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4320 0 0 0 {name=R27 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4320 -30 0 0 {name=l89 lab=N26}
C {lab_pin.sym} 4320 30 0 0 {name=l90 lab=N27}
C {lab_pin.sym} 4300 0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4480 0 0 0 {name=R28 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4480 -30 0 0 {name=l92 lab=N27}
C {lab_pin.sym} 4480 30 0 0 {name=l93 lab=N28}
C {lab_pin.sym} 4460 0 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4640 0 0 0 {name=R29 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4640 -30 0 0 {name=l95 lab=N28}
C {lab_pin.sym} 4640 30 0 0 {name=l96 lab=N29}
C {lab_pin.sym} 4620 0 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4800 0 0 0 {name=R30 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 -30 0 0 {name=l98 lab=N29}
C {lab_pin.sym} 4800 30 0 0 {name=l99 lab=N30}
C {lab_pin.sym} 4780 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4960 0 0 0 {name=R31 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4960 -30 0 0 {name=l101 lab=N30}
C {lab_pin.sym} 4960 30 0 0 {name=l102 lab=N31}
C {lab_pin.sym} 4940 0 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 5120 0 0 0 {name=R32 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 5120 -30 0 0 {name=l104 lab=N31}
C {lab_pin.sym} 5120 30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 5100 0 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 0 0 0 {name=RDUMMY1 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 5280 0 0 0 {name=RDUMMY2 L=5 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 5280 -30 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 5280 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 5260 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C16_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l113 lab=TAP16}
C {lab_pin.sym} 0 230 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=C16_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l115 lab=TAP16}
C {lab_pin.sym} 160 230 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C17_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l117 lab=TAP17}
C {lab_pin.sym} 0 330 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 300 0 0 {name=C17_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=l119 lab=TAP17}
C {lab_pin.sym} 160 330 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C18_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l121 lab=TAP18}
C {lab_pin.sym} 0 430 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=C18_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l123 lab=TAP18}
C {lab_pin.sym} 160 430 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C19_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l125 lab=TAP19}
C {lab_pin.sym} 0 530 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 500 0 0 {name=C19_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 470 0 0 {name=l127 lab=TAP19}
C {lab_pin.sym} 160 530 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C20_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l129 lab=TAP20}
C {lab_pin.sym} 0 630 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 600 0 0 {name=C20_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=l131 lab=TAP20}
C {lab_pin.sym} 160 630 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C21_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l133 lab=TAP21}
C {lab_pin.sym} 0 730 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 700 0 0 {name=C21_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 670 0 0 {name=l135 lab=TAP21}
C {lab_pin.sym} 160 730 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C22_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l137 lab=TAP22}
C {lab_pin.sym} 0 830 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 800 0 0 {name=C22_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l139 lab=TAP22}
C {lab_pin.sym} 160 830 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C23_1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l141 lab=TAP23}
C {lab_pin.sym} 0 930 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 900 0 0 {name=C23_2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 870 0 0 {name=l143 lab=TAP23}
C {lab_pin.sym} 160 930 0 0 {name=l144 lab=VSS}
