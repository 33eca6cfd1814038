v {xschem version=3.4.5 file_version=1.2 written by schematics/generate.py}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 1220 {}
T {@symname} -60 1250 0 0 0.3 0.3 {}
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
B 5 -122.5 217.5 -117.5 222.5 {name=TR1_0 dir=in}
L 4 -120 220 -80 220 {}
T {TR1_0} -75 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TR1_1 dir=in}
L 4 -120 240 -80 240 {}
T {TR1_1} -75 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TR1_2 dir=in}
L 4 -120 260 -80 260 {}
T {TR1_2} -75 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=TR1_3 dir=in}
L 4 -120 280 -80 280 {}
T {TR1_3} -75 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TR1_4 dir=in}
L 4 -120 300 -80 300 {}
T {TR1_4} -75 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TR1_5 dir=in}
L 4 -120 320 -80 320 {}
T {TR1_5} -75 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TR1_6 dir=in}
L 4 -120 340 -80 340 {}
T {TR1_6} -75 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=TR2_0 dir=in}
L 4 -120 360 -80 360 {}
T {TR2_0} -75 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=TR2_1 dir=in}
L 4 -120 380 -80 380 {}
T {TR2_1} -75 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=TR2_2 dir=in}
L 4 -120 400 -80 400 {}
T {TR2_2} -75 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=TR2_3 dir=in}
L 4 -120 420 -80 420 {}
T {TR2_3} -75 414 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=TR2_4 dir=in}
L 4 -120 440 -80 440 {}
T {TR2_4} -75 434 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=TR2_5 dir=in}
L 4 -120 460 -80 460 {}
T {TR2_5} -75 454 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=TR2_6 dir=in}
L 4 -120 480 -80 480 {}
T {TR2_6} -75 474 0 0 0.2 0.2 {}
B 5 -122.5 497.5 -117.5 502.5 {name=TR3_0 dir=in}
L 4 -120 500 -80 500 {}
T {TR3_0} -75 494 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=TR3_1 dir=in}
L 4 -120 520 -80 520 {}
T {TR3_1} -75 514 0 0 0.2 0.2 {}
B 5 -122.5 537.5 -117.5 542.5 {name=TR3_2 dir=in}
L 4 -120 540 -80 540 {}
T {TR3_2} -75 534 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=TR3_3 dir=in}
L 4 -120 560 -80 560 {}
T {TR3_3} -75 554 0 0 0.2 0.2 {}
B 5 -122.5 577.5 -117.5 582.5 {name=TR3_4 dir=in}
L 4 -120 580 -80 580 {}
T {TR3_4} -75 574 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=TR3_5 dir=in}
L 4 -120 600 -80 600 {}
T {TR3_5} -75 594 0 0 0.2 0.2 {}
B 5 -122.5 617.5 -117.5 622.5 {name=TR3_6 dir=in}
L 4 -120 620 -80 620 {}
T {TR3_6} -75 614 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=TR4_0 dir=in}
L 4 -120 640 -80 640 {}
T {TR4_0} -75 634 0 0 0.2 0.2 {}
B 5 -122.5 657.5 -117.5 662.5 {name=TR4_1 dir=in}
L 4 -120 660 -80 660 {}
T {TR4_1} -75 654 0 0 0.2 0.2 {}
B 5 -122.5 677.5 -117.5 682.5 {name=TR4_2 dir=in}
L 4 -120 680 -80 680 {}
T {TR4_2} -75 674 0 0 0.2 0.2 {}
B 5 -122.5 697.5 -117.5 702.5 {name=TR4_3 dir=in}
L 4 -120 700 -80 700 {}
T {TR4_3} -75 694 0 0 0.2 0.2 {}
B 5 -122.5 717.5 -117.5 722.5 {name=TR4_4 dir=in}
L 4 -120 720 -80 720 {}
T {TR4_4} -75 714 0 0 0.2 0.2 {}
B 5 -122.5 737.5 -117.5 742.5 {name=TR4_5 dir=in}
L 4 -120 740 -80 740 {}
T {TR4_5} -75 734 0 0 0.2 0.2 {}
B 5 -122.5 757.5 -117.5 762.5 {name=TR4_6 dir=in}
L 4 -120 760 -80 760 {}
T {TR4_6} -75 754 0 0 0.2 0.2 {}
B 5 -122.5 777.5 -117.5 782.5 {name=TR5_0 dir=in}
L 4 -120 780 -80 780 {}
T {TR5_0} -75 774 0 0 0.2 0.2 {}
B 5 -122.5 797.5 -117.5 802.5 {name=TR5_1 dir=in}
L 4 -120 800 -80 800 {}
T {TR5_1} -75 794 0 0 0.2 0.2 {}
B 5 -122.5 817.5 -117.5 822.5 {name=TR5_2 dir=in}
L 4 -120 820 -80 820 {}
T {TR5_2} -75 814 0 0 0.2 0.2 {}
B 5 -122.5 837.5 -117.5 842.5 {name=TR5_3 dir=in}
L 4 -120 840 -80 840 {}
T {TR5_3} -75 834 0 0 0.2 0.2 {}
B 5 -122.5 857.5 -117.5 862.5 {name=TR5_4 dir=in}
L 4 -120 860 -80 860 {}
T {TR5_4} -75 854 0 0 0.2 0.2 {}
B 5 -122.5 877.5 -117.5 882.5 {name=TR5_5 dir=in}
L 4 -120 880 -80 880 {}
T {TR5_5} -75 874 0 0 0.2 0.2 {}
B 5 -122.5 897.5 -117.5 902.5 {name=TR5_6 dir=in}
L 4 -120 900 -80 900 {}
T {TR5_6} -75 894 0 0 0.2 0.2 {}
B 5 -122.5 917.5 -117.5 922.5 {name=TR6_0 dir=in}
L 4 -120 920 -80 920 {}
T {TR6_0} -75 914 0 0 0.2 0.2 {}
B 5 -122.5 937.5 -117.5 942.5 {name=TR6_1 dir=in}
L 4 -120 940 -80 940 {}
T {TR6_1} -75 934 0 0 0.2 0.2 {}
B 5 -122.5 957.5 -117.5 962.5 {name=TR6_2 dir=in}
L 4 -120 960 -80 960 {}
T {TR6_2} -75 954 0 0 0.2 0.2 {}
B 5 -122.5 977.5 -117.5 982.5 {name=TR6_3 dir=in}
L 4 -120 980 -80 980 {}
T {TR6_3} -75 974 0 0 0.2 0.2 {}
B 5 -122.5 997.5 -117.5 1002.5 {name=TR6_4 dir=in}
L 4 -120 1000 -80 1000 {}
T {TR6_4} -75 994 0 0 0.2 0.2 {}
B 5 -122.5 1017.5 -117.5 1022.5 {name=TR6_5 dir=in}
L 4 -120 1020 -80 1020 {}
T {TR6_5} -75 1014 0 0 0.2 0.2 {}
B 5 -122.5 1037.5 -117.5 1042.5 {name=TR6_6 dir=in}
L 4 -120 1040 -80 1040 {}
T {TR6_6} -75 1034 0 0 0.2 0.2 {}
B 5 -122.5 1057.5 -117.5 1062.5 {name=TR7_0 dir=in}
L 4 -120 1060 -80 1060 {}
T {TR7_0} -75 1054 0 0 0.2 0.2 {}
B 5 -122.5 1077.5 -117.5 1082.5 {name=TR7_1 dir=in}
L 4 -120 1080 -80 1080 {}
T {TR7_1} -75 1074 0 0 0.2 0.2 {}
B 5 -122.5 1097.5 -117.5 1102.5 {name=TR7_2 dir=in}
L 4 -120 1100 -80 1100 {}
T {TR7_2} -75 1094 0 0 0.2 0.2 {}
B 5 -122.5 1117.5 -117.5 1122.5 {name=TR7_3 dir=in}
L 4 -120 1120 -80 1120 {}
T {TR7_3} -75 1114 0 0 0.2 0.2 {}
B 5 -122.5 1137.5 -117.5 1142.5 {name=TR7_4 dir=in}
L 4 -120 1140 -80 1140 {}
T {TR7_4} -75 1134 0 0 0.2 0.2 {}
B 5 -122.5 1157.5 -117.5 1162.5 {name=TR7_5 dir=in}
L 4 -120 1160 -80 1160 {}
T {TR7_5} -75 1154 0 0 0.2 0.2 {}
B 5 -122.5 1177.5 -117.5 1182.5 {name=TR7_6 dir=in}
L 4 -120 1180 -80 1180 {}
T {TR7_6} -75 1174 0 0 0.2 0.2 {}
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
B 5 -2.5 1257.5 2.5 1262.5 {name=VSS dir=inout}
L 4 0 1220 0 1260 {}
