block settling after full-scale steps, written by benches/settle_deck.py
.option rshunt=1e12
.include ../build/schematics/cmp_block_p.spice
.include ../build/schematics/cmp_block_n.spice

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VSELA sela 0 dc 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 19.9n 40n)
VSELB selb 0 dc 0 PULSE({vdd} 0 19.95n 0.1n 0.1n 19.9n 40n)

* reference ladder of 32 equal units
RL1 0 tap1 675
RL2 tap1 tap2 675
RL3 tap2 tap3 675
RL4 tap3 tap4 675
RL5 tap4 tap5 675
RL6 tap5 tap6 675
RL7 tap6 tap7 675
RL8 tap7 tap8 675
RL9 tap8 tap9 675
RL10 tap9 tap10 675
RL11 tap10 tap11 675
RL12 tap11 tap12 675
RL13 tap12 tap13 675
RL14 tap13 tap14 675
RL15 tap14 tap15 675
RL16 tap15 tap16 675
RL17 tap16 tap17 675
RL18 tap17 tap18 675
RL19 tap18 tap19 675
RL20 tap19 tap20 675
RL21 tap20 tap21 675
RL22 tap21 tap22 675
RL23 tap22 tap23 675
RL24 tap23 tap24 675
RL25 tap24 tap25 675
RL26 tap25 tap26 675
RL27 tap26 tap27 675
RL28 tap27 tap28 675
RL29 tap28 tap29 675
RL30 tap29 tap30 675
RL31 tap30 tap31 675
RL32 tap31 vdd 675

* trim bits
VTRP1_0 trp1_0 0 0
VTRP1_1 trp1_1 0 0
VTRP1_2 trp1_2 0 0
VTRP1_3 trp1_3 0 0
VTRP1_4 trp1_4 0 0
VTRP1_5 trp1_5 0 0
VTRP1_6 trp1_6 0 {vdd}
VTRP2_0 trp2_0 0 0
VTRP2_1 trp2_1 0 0
VTRP2_2 trp2_2 0 0
VTRP2_3 trp2_3 0 0
VTRP2_4 trp2_4 0 0
VTRP2_5 trp2_5 0 0
VTRP2_6 trp2_6 0 {vdd}
VTRP3_0 trp3_0 0 0
VTRP3_1 trp3_1 0 0
VTRP3_2 trp3_2 0 0
VTRP3_3 trp3_3 0 0
VTRP3_4 trp3_4 0 0
VTRP3_5 trp3_5 0 0
VTRP3_6 trp3_6 0 {vdd}
VTRP4_0 trp4_0 0 0
VTRP4_1 trp4_1 0 0
VTRP4_2 trp4_2 0 0
VTRP4_3 trp4_3 0 0
VTRP4_4 trp4_4 0 0
VTRP4_5 trp4_5 0 0
VTRP4_6 trp4_6 0 {vdd}
VTRP5_0 trp5_0 0 0
VTRP5_1 trp5_1 0 0
VTRP5_2 trp5_2 0 0
VTRP5_3 trp5_3 0 0
VTRP5_4 trp5_4 0 0
VTRP5_5 trp5_5 0 0
VTRP5_6 trp5_6 0 {vdd}
VTRP6_0 trp6_0 0 0
VTRP6_1 trp6_1 0 0
VTRP6_2 trp6_2 0 0
VTRP6_3 trp6_3 0 0
VTRP6_4 trp6_4 0 0
VTRP6_5 trp6_5 0 0
VTRP6_6 trp6_6 0 {vdd}
VTRP7_0 trp7_0 0 0
VTRP7_1 trp7_1 0 0
VTRP7_2 trp7_2 0 0
VTRP7_3 trp7_3 0 0
VTRP7_4 trp7_4 0 0
VTRP7_5 trp7_5 0 0
VTRP7_6 trp7_6 0 {vdd}
VTRP8_0 trp8_0 0 0
VTRP8_1 trp8_1 0 0
VTRP8_2 trp8_2 0 0
VTRP8_3 trp8_3 0 0
VTRP8_4 trp8_4 0 0
VTRP8_5 trp8_5 0 0
VTRP8_6 trp8_6 0 {vdd}
VTRN1_0 trn1_0 0 0
VTRN1_1 trn1_1 0 0
VTRN1_2 trn1_2 0 0
VTRN1_3 trn1_3 0 0
VTRN1_4 trn1_4 0 0
VTRN1_5 trn1_5 0 0
VTRN1_6 trn1_6 0 {vdd}
VTRN2_0 trn2_0 0 0
VTRN2_1 trn2_1 0 0
VTRN2_2 trn2_2 0 0
VTRN2_3 trn2_3 0 0
VTRN2_4 trn2_4 0 0
VTRN2_5 trn2_5 0 0
VTRN2_6 trn2_6 0 {vdd}
VTRN3_0 trn3_0 0 0
VTRN3_1 trn3_1 0 0
VTRN3_2 trn3_2 0 0
VTRN3_3 trn3_3 0 0
VTRN3_4 trn3_4 0 0
VTRN3_5 trn3_5 0 0
VTRN3_6 trn3_6 0 {vdd}
VTRN4_0 trn4_0 0 0
VTRN4_1 trn4_1 0 0
VTRN4_2 trn4_2 0 0
VTRN4_3 trn4_3 0 0
VTRN4_4 trn4_4 0 0
VTRN4_5 trn4_5 0 0
VTRN4_6 trn4_6 0 {vdd}
VTRN5_0 trn5_0 0 0
VTRN5_1 trn5_1 0 0
VTRN5_2 trn5_2 0 0
VTRN5_3 trn5_3 0 0
VTRN5_4 trn5_4 0 0
VTRN5_5 trn5_5 0 0
VTRN5_6 trn5_6 0 {vdd}
VTRN6_0 trn6_0 0 0
VTRN6_1 trn6_1 0 0
VTRN6_2 trn6_2 0 0
VTRN6_3 trn6_3 0 0
VTRN6_4 trn6_4 0 0
VTRN6_5 trn6_5 0 0
VTRN6_6 trn6_6 0 {vdd}
VTRN7_0 trn7_0 0 0
VTRN7_1 trn7_1 0 0
VTRN7_2 trn7_2 0 0
VTRN7_3 trn7_3 0 0
VTRN7_4 trn7_4 0 0
VTRN7_5 trn7_5 0 0
VTRN7_6 trn7_6 0 {vdd}

* Vd of each channel in LSB, balanced about VDD/2 at the block inputs
VCODEA codea 0 dc 0 PWL(
+ 0 -8  40n -8  41n -8  80n -8  81n -7.5  120n -7.5
+ 121n 8  160n 8  161n -7.5  200n -7.5  201n -8  240n -8
+ 241n -6.5  280n -6.5  281n 8  320n 8  321n -6.5  360n -6.5
+ 361n -8  400n -8  401n -5.5  440n -5.5  441n 8  480n 8
+ 481n -5.5  520n -5.5  521n -8  560n -8  561n -4.5  600n -4.5
+ 601n 8  640n 8  641n -4.5  680n -4.5  681n -8  720n -8
+ 721n -3.5  760n -3.5  761n 8  800n 8  801n -3.5  840n -3.5
+ 841n -8  880n -8  881n -2.5  920n -2.5  921n 8  960n 8
+ 961n -2.5  1000n -2.5  1001n -8  1040n -8  1041n -1.5  1080n -1.5
+ 1081n 8  1120n 8  1121n -1.5  1160n -1.5  1161n -8  1200n -8
+ 1201n -0.5  1240n -0.5  1241n 8  1280n 8  1281n -0.5  1320n -0.5
+ 1321n -8  1360n -8  1361n 0.5  1400n 0.5  1401n 8  1440n 8
+ 1441n 0.5  1480n 0.5  1481n -8  1520n -8  1521n 1.5  1560n 1.5
+ 1561n 8  1600n 8  1601n 1.5  1640n 1.5  1641n -8  1680n -8
+ 1681n 2.5  1720n 2.5  1721n 8  1760n 8  1761n 2.5  1800n 2.5
+ 1801n -8  1840n -8  1841n 3.5  1880n 3.5  1881n 8  1920n 8
+ 1921n 3.5  1960n 3.5  1961n -8  2000n -8  2001n 4.5  2040n 4.5
+ 2041n 8  2080n 8  2081n 4.5  2120n 4.5  2121n -8  2160n -8
+ 2161n 5.5  2200n 5.5  2201n 8  2240n 8  2241n 5.5  2280n 5.5
+ 2281n -8  2320n -8  2321n 6.5  2360n 6.5  2361n 8  2400n 8
+ 2401n 6.5  2440n 6.5  2441n -8  2480n -8  2481n 7.5  2520n 7.5
+ 2521n 8  2560n 8  2561n 7.5  2600n 7.5  2601n -8  2640n -8
+ 2641n -7.5  2680n -7.5  2681n -7.5  2720n -7.5  2721n -7.5  2760n -7.5
+ 2761n -7.5  2800n -7.5  2801n -6.5  2840n -6.5  2841n -6.5  2880n -6.5
+ 2881n -6.5  2920n -6.5  2921n -6.5  2960n -6.5  2961n -5.5  3000n -5.5
+ 3001n -5.5  3040n -5.5  3041n -5.5  3080n -5.5  3081n -5.5  3120n -5.5
+ 3121n -4.5  3160n -4.5  3161n -4.5  3200n -4.5  3201n -4.5  3240n -4.5
+ 3241n -4.5  3280n -4.5  3281n -3.5  3320n -3.5  3321n -3.5  3360n -3.5
+ 3361n -3.5  3400n -3.5  3401n -3.5  3440n -3.5  3441n -2.5  3480n -2.5
+ 3481n -2.5  3520n -2.5  3521n -2.5  3560n -2.5  3561n -2.5  3600n -2.5
+ 3601n -1.5  3640n -1.5  3641n -1.5  3680n -1.5  3681n -1.5  3720n -1.5
+ 3721n -1.5  3760n -1.5  3761n -0.5  3800n -0.5  3801n -0.5  3840n -0.5
+ 3841n -0.5  3880n -0.5  3881n -0.5  3920n -0.5  3921n 0.5  3960n 0.5
+ 3961n 0.5  4000n 0.5  4001n 0.5  4040n 0.5  4041n 0.5  4080n 0.5
+ 4081n 1.5  4120n 1.5  4121n 1.5  4160n 1.5  4161n 1.5  4200n 1.5
+ 4201n 1.5  4240n 1.5  4241n 2.5  4280n 2.5  4281n 2.5  4320n 2.5
+ 4321n 2.5  4360n 2.5  4361n 2.5  4400n 2.5  4401n 3.5  4440n 3.5
+ 4441n 3.5  4480n 3.5  4481n 3.5  4520n 3.5  4521n 3.5  4560n 3.5
+ 4561n 4.5  4600n 4.5  4601n 4.5  4640n 4.5  4641n 4.5  4680n 4.5
+ 4681n 4.5  4720n 4.5  4721n 5.5  4760n 5.5  4761n 5.5  4800n 5.5
+ 4801n 5.5  4840n 5.5  4841n 5.5  4880n 5.5  4881n 6.5  4920n 6.5
+ 4921n 6.5  4960n 6.5  4961n 6.5  5000n 6.5  5001n 6.5  5040n 6.5
+ 5041n 7.5  5080n 7.5  5081n 7.5  5120n 7.5  5121n 7.5  5160n 7.5
+ 5161n 7.5)
VCODEB codeb 0 dc 0 PWL(
+ 0 -8  60n -8  61n -7.5  100n -7.5  101n -7.5  140n -7.5
+ 141n -7.5  180n -7.5  181n -7.5  220n -7.5  221n -6.5  260n -6.5
+ 261n -6.5  300n -6.5  301n -6.5  340n -6.5  341n -6.5  380n -6.5
+ 381n -5.5  420n -5.5  421n -5.5  460n -5.5  461n -5.5  500n -5.5
+ 501n -5.5  540n -5.5  541n -4.5  580n -4.5  581n -4.5  620n -4.5
+ 621n -4.5  660n -4.5  661n -4.5  700n -4.5  701n -3.5  740n -3.5
+ 741n -3.5  780n -3.5  781n -3.5  820n -3.5  821n -3.5  860n -3.5
+ 861n -2.5  900n -2.5  901n -2.5  940n -2.5  941n -2.5  980n -2.5
+ 981n -2.5  1020n -2.5  1021n -1.5  1060n -1.5  1061n -1.5  1100n -1.5
+ 1101n -1.5  1140n -1.5  1141n -1.5  1180n -1.5  1181n -0.5  1220n -0.5
+ 1221n -0.5  1260n -0.5  1261n -0.5  1300n -0.5  1301n -0.5  1340n -0.5
+ 1341n 0.5  1380n 0.5  1381n 0.5  1420n 0.5  1421n 0.5  1460n 0.5
+ 1461n 0.5  1500n 0.5  1501n 1.5  1540n 1.5  1541n 1.5  1580n 1.5
+ 1581n 1.5  1620n 1.5  1621n 1.5  1660n 1.5  1661n 2.5  1700n 2.5
+ 1701n 2.5  1740n 2.5  1741n 2.5  1780n 2.5  1781n 2.5  1820n 2.5
+ 1821n 3.5  1860n 3.5  1861n 3.5  1900n 3.5  1901n 3.5  1940n 3.5
+ 1941n 3.5  1980n 3.5  1981n 4.5  2020n 4.5  2021n 4.5  2060n 4.5
+ 2061n 4.5  2100n 4.5  2101n 4.5  2140n 4.5  2141n 5.5  2180n 5.5
+ 2181n 5.5  2220n 5.5  2221n 5.5  2260n 5.5  2261n 5.5  2300n 5.5
+ 2301n 6.5  2340n 6.5  2341n 6.5  2380n 6.5  2381n 6.5  2420n 6.5
+ 2421n 6.5  2460n 6.5  2461n 7.5  2500n 7.5  2501n 7.5  2540n 7.5
+ 2541n 7.5  2580n 7.5  2581n 7.5  2620n 7.5  2621n -8  2660n -8
+ 2661n -7.5  2700n -7.5  2701n 8  2740n 8  2741n -7.5  2780n -7.5
+ 2781n -8  2820n -8  2821n -6.5  2860n -6.5  2861n 8  2900n 8
+ 2901n -6.5  2940n -6.5  2941n -8  2980n -8  2981n -5.5  3020n -5.5
+ 3021n 8  3060n 8  3061n -5.5  3100n -5.5  3101n -8  3140n -8
+ 3141n -4.5  3180n -4.5  3181n 8  3220n 8  3221n -4.5  3260n -4.5
+ 3261n -8  3300n -8  3301n -3.5  3340n -3.5  3341n 8  3380n 8
+ 3381n -3.5  3420n -3.5  3421n -8  3460n -8  3461n -2.5  3500n -2.5
+ 3501n 8  3540n 8  3541n -2.5  3580n -2.5  3581n -8  3620n -8
+ 3621n -1.5  3660n -1.5  3661n 8  3700n 8  3701n -1.5  3740n -1.5
+ 3741n -8  3780n -8  3781n -0.5  3820n -0.5  3821n 8  3860n 8
+ 3861n -0.5  3900n -0.5  3901n -8  3940n -8  3941n 0.5  3980n 0.5
+ 3981n 8  4020n 8  4021n 0.5  4060n 0.5  4061n -8  4100n -8
+ 4101n 1.5  4140n 1.5  4141n 8  4180n 8  4181n 1.5  4220n 1.5
+ 4221n -8  4260n -8  4261n 2.5  4300n 2.5  4301n 8  4340n 8
+ 4341n 2.5  4380n 2.5  4381n -8  4420n -8  4421n 3.5  4460n 3.5
+ 4461n 8  4500n 8  4501n 3.5  4540n 3.5  4541n -8  4580n -8
+ 4581n 4.5  4620n 4.5  4621n 8  4660n 8  4661n 4.5  4700n 4.5
+ 4701n -8  4740n -8  4741n 5.5  4780n 5.5  4781n 8  4820n 8
+ 4821n 5.5  4860n 5.5  4861n -8  4900n -8  4901n 6.5  4940n 6.5
+ 4941n 8  4980n 8  4981n 6.5  5020n 6.5  5021n -8  5060n -8
+ 5061n 7.5  5100n 7.5  5101n 8  5140n 8  5141n 7.5)
EINAP inap mid codea 0 {vdd/32}
EINBP inbp mid codeb 0 {vdd/32}
EINAN inan mid codea 0 {-vdd/32}
EINBN inbn mid codeb 0 {-vdd/32}

XP inap inbp sela selb tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 trp1_0 trp1_1 trp1_2 trp1_3 trp1_4 trp1_5 trp1_6 trp2_0 trp2_1 trp2_2 trp2_3 trp2_4 trp2_5 trp2_6 trp3_0 trp3_1 trp3_2 trp3_3 trp3_4 trp3_5 trp3_6 trp4_0 trp4_1 trp4_2 trp4_3 trp4_4 trp4_5 trp4_6 trp5_0 trp5_1 trp5_2 trp5_3 trp5_4 trp5_5 trp5_6 trp6_0 trp6_1 trp6_2 trp6_3 trp6_4 trp6_5 trp6_6 trp7_0 trp7_1 trp7_2 trp7_3 trp7_4 trp7_5 trp7_6 trp8_0 trp8_1 trp8_2 trp8_3 trp8_4 trp8_5 trp8_6 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 vdd 0 cmp_block_p
XN inan inbn sela selb tap17 tap18 tap19 tap20 tap21 tap22 tap23 trn1_0 trn1_1 trn1_2 trn1_3 trn1_4 trn1_5 trn1_6 trn2_0 trn2_1 trn2_2 trn2_3 trn2_4 trn2_5 trn2_6 trn3_0 trn3_1 trn3_2 trn3_3 trn3_4 trn3_5 trn3_6 trn4_0 trn4_1 trn4_2 trn4_3 trn4_4 trn4_5 trn4_6 trn5_0 trn5_1 trn5_2 trn5_3 trn5_4 trn5_5 trn5_6 trn6_0 trn6_1 trn6_2 trn6_3 trn6_4 trn6_5 trn6_6 trn7_0 trn7_1 trn7_2 trn7_3 trn7_4 trn7_5 trn7_6 outn1 outn2 outn3 outn4 outn5 outn6 outn7 vdd 0 cmp_block_n

* shaping inverters and the encoder's input pin and route
Xinvp1N invp1 outp1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp1P invp1 outp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp1N bitp1 invp1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp1P bitp1 invp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp1 bitp1 0 14.53f
Xinvp2N invp2 outp2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp2P invp2 outp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp2N bitp2 invp2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp2P bitp2 invp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp2 bitp2 0 14.53f
Xinvp3N invp3 outp3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp3P invp3 outp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp3N bitp3 invp3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp3P bitp3 invp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp3 bitp3 0 14.53f
Xinvp4N invp4 outp4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp4P invp4 outp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp4N bitp4 invp4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp4P bitp4 invp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp4 bitp4 0 14.53f
Xinvp5N invp5 outp5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp5P invp5 outp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp5N bitp5 invp5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp5P bitp5 invp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp5 bitp5 0 14.53f
Xinvp6N invp6 outp6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp6P invp6 outp6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp6N bitp6 invp6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp6P bitp6 invp6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp6 bitp6 0 14.53f
Xinvp7N invp7 outp7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp7P invp7 outp7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp7N bitp7 invp7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp7P bitp7 invp7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp7 bitp7 0 14.53f
Xinvp8N invp8 outp8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp8P invp8 outp8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitp8N bitp8 invp8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitp8P bitp8 invp8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitp8 bitp8 0 14.53f
Xinvn1N invn1 outn1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn1P invn1 outn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn1N bitn1 invn1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn1P bitn1 invn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn1 bitn1 0 14.53f
Xinvn2N invn2 outn2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn2P invn2 outn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn2N bitn2 invn2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn2P bitn2 invn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn2 bitn2 0 14.53f
Xinvn3N invn3 outn3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn3P invn3 outn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn3N bitn3 invn3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn3P bitn3 invn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn3 bitn3 0 14.53f
Xinvn4N invn4 outn4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn4P invn4 outn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn4N bitn4 invn4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn4P bitn4 invn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn4 bitn4 0 14.53f
Xinvn5N invn5 outn5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn5P invn5 outn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn5N bitn5 invn5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn5P bitn5 invn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn5 bitn5 0 14.53f
Xinvn6N invn6 outn6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn6P invn6 outn6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn6N bitn6 invn6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn6P bitn6 invn6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn6 bitn6 0 14.53f
Xinvn7N invn7 outn7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvn7P invn7 outn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xbitn7N bitn7 invn7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbitn7P bitn7 invn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cbitn7 bitn7 0 14.53f

.save outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outn1 outn2 outn3 outn4 outn5 outn6 outn7 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 vdd
.control
* trim search, each branch's bits from the most significant on each channel, then their mean loaded
op
let half = v(vdd) / 2
set half = "$&half"
let high = v(vdd)
set high = "$&high"
let start = -7
set start = "$&start"
let stop = 7
set stop = "$&stop"
let step = 1
set step = "$&step"
* channel a
op
let volts = v(vdd)
alter vsela dc = $&volts
alter vselb dc = 0
alter vcodeb dc = 0
set code_p1 = 0
set code_p2 = 0
set code_p3 = 0
set code_p4 = 0
set code_p5 = 0
set code_p6 = 0
set code_p7 = 0
set code_p8 = 0
set code_n1 = 0
set code_n2 = 0
set code_n3 = 0
set code_n4 = 0
set code_n5 = 0
set code_n6 = 0
set code_n7 = 0
alter vtrp1_0 dc = 0
alter vtrp1_1 dc = 0
alter vtrp1_2 dc = 0
alter vtrp1_3 dc = 0
alter vtrp1_4 dc = 0
alter vtrp1_5 dc = 0
alter vtrp1_6 dc = 0
alter vtrp2_0 dc = 0
alter vtrp2_1 dc = 0
alter vtrp2_2 dc = 0
alter vtrp2_3 dc = 0
alter vtrp2_4 dc = 0
alter vtrp2_5 dc = 0
alter vtrp2_6 dc = 0
alter vtrp3_0 dc = 0
alter vtrp3_1 dc = 0
alter vtrp3_2 dc = 0
alter vtrp3_3 dc = 0
alter vtrp3_4 dc = 0
alter vtrp3_5 dc = 0
alter vtrp3_6 dc = 0
alter vtrp4_0 dc = 0
alter vtrp4_1 dc = 0
alter vtrp4_2 dc = 0
alter vtrp4_3 dc = 0
alter vtrp4_4 dc = 0
alter vtrp4_5 dc = 0
alter vtrp4_6 dc = 0
alter vtrp5_0 dc = 0
alter vtrp5_1 dc = 0
alter vtrp5_2 dc = 0
alter vtrp5_3 dc = 0
alter vtrp5_4 dc = 0
alter vtrp5_5 dc = 0
alter vtrp5_6 dc = 0
alter vtrp6_0 dc = 0
alter vtrp6_1 dc = 0
alter vtrp6_2 dc = 0
alter vtrp6_3 dc = 0
alter vtrp6_4 dc = 0
alter vtrp6_5 dc = 0
alter vtrp6_6 dc = 0
alter vtrp7_0 dc = 0
alter vtrp7_1 dc = 0
alter vtrp7_2 dc = 0
alter vtrp7_3 dc = 0
alter vtrp7_4 dc = 0
alter vtrp7_5 dc = 0
alter vtrp7_6 dc = 0
alter vtrp8_0 dc = 0
alter vtrp8_1 dc = 0
alter vtrp8_2 dc = 0
alter vtrp8_3 dc = 0
alter vtrp8_4 dc = 0
alter vtrp8_5 dc = 0
alter vtrp8_6 dc = 0
alter vtrn1_0 dc = 0
alter vtrn1_1 dc = 0
alter vtrn1_2 dc = 0
alter vtrn1_3 dc = 0
alter vtrn1_4 dc = 0
alter vtrn1_5 dc = 0
alter vtrn1_6 dc = 0
alter vtrn2_0 dc = 0
alter vtrn2_1 dc = 0
alter vtrn2_2 dc = 0
alter vtrn2_3 dc = 0
alter vtrn2_4 dc = 0
alter vtrn2_5 dc = 0
alter vtrn2_6 dc = 0
alter vtrn3_0 dc = 0
alter vtrn3_1 dc = 0
alter vtrn3_2 dc = 0
alter vtrn3_3 dc = 0
alter vtrn3_4 dc = 0
alter vtrn3_5 dc = 0
alter vtrn3_6 dc = 0
alter vtrn4_0 dc = 0
alter vtrn4_1 dc = 0
alter vtrn4_2 dc = 0
alter vtrn4_3 dc = 0
alter vtrn4_4 dc = 0
alter vtrn4_5 dc = 0
alter vtrn4_6 dc = 0
alter vtrn5_0 dc = 0
alter vtrn5_1 dc = 0
alter vtrn5_2 dc = 0
alter vtrn5_3 dc = 0
alter vtrn5_4 dc = 0
alter vtrn5_5 dc = 0
alter vtrn5_6 dc = 0
alter vtrn6_0 dc = 0
alter vtrn6_1 dc = 0
alter vtrn6_2 dc = 0
alter vtrn6_3 dc = 0
alter vtrn6_4 dc = 0
alter vtrn6_5 dc = 0
alter vtrn6_6 dc = 0
alter vtrn7_0 dc = 0
alter vtrn7_1 dc = 0
alter vtrn7_2 dc = 0
alter vtrn7_3 dc = 0
alter vtrn7_4 dc = 0
alter vtrn7_5 dc = 0
alter vtrn7_6 dc = 0
foreach j 6 5 4 3 2 1 0
  alter vtrp1_{$j} dc = $high
  alter vtrp2_{$j} dc = $high
  alter vtrp3_{$j} dc = $high
  alter vtrp4_{$j} dc = $high
  alter vtrp5_{$j} dc = $high
  alter vtrp6_{$j} dc = $high
  alter vtrp7_{$j} dc = $high
  alter vtrp8_{$j} dc = $high
  alter vtrn1_{$j} dc = $high
  alter vtrn2_{$j} dc = $high
  alter vtrn3_{$j} dc = $high
  alter vtrn4_{$j} dc = $high
  alter vtrn5_{$j} dc = $high
  alter vtrn6_{$j} dc = $high
  alter vtrn7_{$j} dc = $high
  dc vcodea $start $stop $step
  if v(outn7)[0] < $half
    alter vtrn7_{$j} dc = 0
  else
    let sum = $code_n7 + 2^$j
    set code_n7 = "$&sum"
  end
  if v(outn6)[1] < $half
    alter vtrn6_{$j} dc = 0
  else
    let sum = $code_n6 + 2^$j
    set code_n6 = "$&sum"
  end
  if v(outn5)[2] < $half
    alter vtrn5_{$j} dc = 0
  else
    let sum = $code_n5 + 2^$j
    set code_n5 = "$&sum"
  end
  if v(outn4)[3] < $half
    alter vtrn4_{$j} dc = 0
  else
    let sum = $code_n4 + 2^$j
    set code_n4 = "$&sum"
  end
  if v(outn3)[4] < $half
    alter vtrn3_{$j} dc = 0
  else
    let sum = $code_n3 + 2^$j
    set code_n3 = "$&sum"
  end
  if v(outn2)[5] < $half
    alter vtrn2_{$j} dc = 0
  else
    let sum = $code_n2 + 2^$j
    set code_n2 = "$&sum"
  end
  if v(outn1)[6] < $half
    alter vtrn1_{$j} dc = 0
  else
    let sum = $code_n1 + 2^$j
    set code_n1 = "$&sum"
  end
  if v(outp1)[7] < $half
    alter vtrp1_{$j} dc = 0
  else
    let sum = $code_p1 + 2^$j
    set code_p1 = "$&sum"
  end
  if v(outp2)[8] < $half
    alter vtrp2_{$j} dc = 0
  else
    let sum = $code_p2 + 2^$j
    set code_p2 = "$&sum"
  end
  if v(outp3)[9] < $half
    alter vtrp3_{$j} dc = 0
  else
    let sum = $code_p3 + 2^$j
    set code_p3 = "$&sum"
  end
  if v(outp4)[10] < $half
    alter vtrp4_{$j} dc = 0
  else
    let sum = $code_p4 + 2^$j
    set code_p4 = "$&sum"
  end
  if v(outp5)[11] < $half
    alter vtrp5_{$j} dc = 0
  else
    let sum = $code_p5 + 2^$j
    set code_p5 = "$&sum"
  end
  if v(outp6)[12] < $half
    alter vtrp6_{$j} dc = 0
  else
    let sum = $code_p6 + 2^$j
    set code_p6 = "$&sum"
  end
  if v(outp7)[13] < $half
    alter vtrp7_{$j} dc = 0
  else
    let sum = $code_p7 + 2^$j
    set code_p7 = "$&sum"
  end
  if v(outp8)[14] < $half
    alter vtrp8_{$j} dc = 0
  else
    let sum = $code_p8 + 2^$j
    set code_p8 = "$&sum"
  end
end
set a_p1 = $code_p1
set a_p2 = $code_p2
set a_p3 = $code_p3
set a_p4 = $code_p4
set a_p5 = $code_p5
set a_p6 = $code_p6
set a_p7 = $code_p7
set a_p8 = $code_p8
set a_n1 = $code_n1
set a_n2 = $code_n2
set a_n3 = $code_n3
set a_n4 = $code_n4
set a_n5 = $code_n5
set a_n6 = $code_n6
set a_n7 = $code_n7
* channel b
op
let volts = v(vdd)
alter vselb dc = $&volts
alter vsela dc = 0
alter vcodea dc = 0
set code_p1 = 0
set code_p2 = 0
set code_p3 = 0
set code_p4 = 0
set code_p5 = 0
set code_p6 = 0
set code_p7 = 0
set code_p8 = 0
set code_n1 = 0
set code_n2 = 0
set code_n3 = 0
set code_n4 = 0
set code_n5 = 0
set code_n6 = 0
set code_n7 = 0
alter vtrp1_0 dc = 0
alter vtrp1_1 dc = 0
alter vtrp1_2 dc = 0
alter vtrp1_3 dc = 0
alter vtrp1_4 dc = 0
alter vtrp1_5 dc = 0
alter vtrp1_6 dc = 0
alter vtrp2_0 dc = 0
alter vtrp2_1 dc = 0
alter vtrp2_2 dc = 0
alter vtrp2_3 dc = 0
alter vtrp2_4 dc = 0
alter vtrp2_5 dc = 0
alter vtrp2_6 dc = 0
alter vtrp3_0 dc = 0
alter vtrp3_1 dc = 0
alter vtrp3_2 dc = 0
alter vtrp3_3 dc = 0
alter vtrp3_4 dc = 0
alter vtrp3_5 dc = 0
alter vtrp3_6 dc = 0
alter vtrp4_0 dc = 0
alter vtrp4_1 dc = 0
alter vtrp4_2 dc = 0
alter vtrp4_3 dc = 0
alter vtrp4_4 dc = 0
alter vtrp4_5 dc = 0
alter vtrp4_6 dc = 0
alter vtrp5_0 dc = 0
alter vtrp5_1 dc = 0
alter vtrp5_2 dc = 0
alter vtrp5_3 dc = 0
alter vtrp5_4 dc = 0
alter vtrp5_5 dc = 0
alter vtrp5_6 dc = 0
alter vtrp6_0 dc = 0
alter vtrp6_1 dc = 0
alter vtrp6_2 dc = 0
alter vtrp6_3 dc = 0
alter vtrp6_4 dc = 0
alter vtrp6_5 dc = 0
alter vtrp6_6 dc = 0
alter vtrp7_0 dc = 0
alter vtrp7_1 dc = 0
alter vtrp7_2 dc = 0
alter vtrp7_3 dc = 0
alter vtrp7_4 dc = 0
alter vtrp7_5 dc = 0
alter vtrp7_6 dc = 0
alter vtrp8_0 dc = 0
alter vtrp8_1 dc = 0
alter vtrp8_2 dc = 0
alter vtrp8_3 dc = 0
alter vtrp8_4 dc = 0
alter vtrp8_5 dc = 0
alter vtrp8_6 dc = 0
alter vtrn1_0 dc = 0
alter vtrn1_1 dc = 0
alter vtrn1_2 dc = 0
alter vtrn1_3 dc = 0
alter vtrn1_4 dc = 0
alter vtrn1_5 dc = 0
alter vtrn1_6 dc = 0
alter vtrn2_0 dc = 0
alter vtrn2_1 dc = 0
alter vtrn2_2 dc = 0
alter vtrn2_3 dc = 0
alter vtrn2_4 dc = 0
alter vtrn2_5 dc = 0
alter vtrn2_6 dc = 0
alter vtrn3_0 dc = 0
alter vtrn3_1 dc = 0
alter vtrn3_2 dc = 0
alter vtrn3_3 dc = 0
alter vtrn3_4 dc = 0
alter vtrn3_5 dc = 0
alter vtrn3_6 dc = 0
alter vtrn4_0 dc = 0
alter vtrn4_1 dc = 0
alter vtrn4_2 dc = 0
alter vtrn4_3 dc = 0
alter vtrn4_4 dc = 0
alter vtrn4_5 dc = 0
alter vtrn4_6 dc = 0
alter vtrn5_0 dc = 0
alter vtrn5_1 dc = 0
alter vtrn5_2 dc = 0
alter vtrn5_3 dc = 0
alter vtrn5_4 dc = 0
alter vtrn5_5 dc = 0
alter vtrn5_6 dc = 0
alter vtrn6_0 dc = 0
alter vtrn6_1 dc = 0
alter vtrn6_2 dc = 0
alter vtrn6_3 dc = 0
alter vtrn6_4 dc = 0
alter vtrn6_5 dc = 0
alter vtrn6_6 dc = 0
alter vtrn7_0 dc = 0
alter vtrn7_1 dc = 0
alter vtrn7_2 dc = 0
alter vtrn7_3 dc = 0
alter vtrn7_4 dc = 0
alter vtrn7_5 dc = 0
alter vtrn7_6 dc = 0
foreach j 6 5 4 3 2 1 0
  alter vtrp1_{$j} dc = $high
  alter vtrp2_{$j} dc = $high
  alter vtrp3_{$j} dc = $high
  alter vtrp4_{$j} dc = $high
  alter vtrp5_{$j} dc = $high
  alter vtrp6_{$j} dc = $high
  alter vtrp7_{$j} dc = $high
  alter vtrp8_{$j} dc = $high
  alter vtrn1_{$j} dc = $high
  alter vtrn2_{$j} dc = $high
  alter vtrn3_{$j} dc = $high
  alter vtrn4_{$j} dc = $high
  alter vtrn5_{$j} dc = $high
  alter vtrn6_{$j} dc = $high
  alter vtrn7_{$j} dc = $high
  dc vcodeb $start $stop $step
  if v(outn7)[0] < $half
    alter vtrn7_{$j} dc = 0
  else
    let sum = $code_n7 + 2^$j
    set code_n7 = "$&sum"
  end
  if v(outn6)[1] < $half
    alter vtrn6_{$j} dc = 0
  else
    let sum = $code_n6 + 2^$j
    set code_n6 = "$&sum"
  end
  if v(outn5)[2] < $half
    alter vtrn5_{$j} dc = 0
  else
    let sum = $code_n5 + 2^$j
    set code_n5 = "$&sum"
  end
  if v(outn4)[3] < $half
    alter vtrn4_{$j} dc = 0
  else
    let sum = $code_n4 + 2^$j
    set code_n4 = "$&sum"
  end
  if v(outn3)[4] < $half
    alter vtrn3_{$j} dc = 0
  else
    let sum = $code_n3 + 2^$j
    set code_n3 = "$&sum"
  end
  if v(outn2)[5] < $half
    alter vtrn2_{$j} dc = 0
  else
    let sum = $code_n2 + 2^$j
    set code_n2 = "$&sum"
  end
  if v(outn1)[6] < $half
    alter vtrn1_{$j} dc = 0
  else
    let sum = $code_n1 + 2^$j
    set code_n1 = "$&sum"
  end
  if v(outp1)[7] < $half
    alter vtrp1_{$j} dc = 0
  else
    let sum = $code_p1 + 2^$j
    set code_p1 = "$&sum"
  end
  if v(outp2)[8] < $half
    alter vtrp2_{$j} dc = 0
  else
    let sum = $code_p2 + 2^$j
    set code_p2 = "$&sum"
  end
  if v(outp3)[9] < $half
    alter vtrp3_{$j} dc = 0
  else
    let sum = $code_p3 + 2^$j
    set code_p3 = "$&sum"
  end
  if v(outp4)[10] < $half
    alter vtrp4_{$j} dc = 0
  else
    let sum = $code_p4 + 2^$j
    set code_p4 = "$&sum"
  end
  if v(outp5)[11] < $half
    alter vtrp5_{$j} dc = 0
  else
    let sum = $code_p5 + 2^$j
    set code_p5 = "$&sum"
  end
  if v(outp6)[12] < $half
    alter vtrp6_{$j} dc = 0
  else
    let sum = $code_p6 + 2^$j
    set code_p6 = "$&sum"
  end
  if v(outp7)[13] < $half
    alter vtrp7_{$j} dc = 0
  else
    let sum = $code_p7 + 2^$j
    set code_p7 = "$&sum"
  end
  if v(outp8)[14] < $half
    alter vtrp8_{$j} dc = 0
  else
    let sum = $code_p8 + 2^$j
    set code_p8 = "$&sum"
  end
end
set b_p1 = $code_p1
set b_p2 = $code_p2
set b_p3 = $code_p3
set b_p4 = $code_p4
set b_p5 = $code_p5
set b_p6 = $code_p6
set b_p7 = $code_p7
set b_p8 = $code_p8
set b_n1 = $code_n1
set b_n2 = $code_n2
set b_n3 = $code_n3
set b_n4 = $code_n4
set b_n5 = $code_n5
set b_n6 = $code_n6
set b_n7 = $code_n7
op
alter vcodea dc = 0
alter vcodeb dc = 0
let loaded = floor(($a_p1 + $b_p1 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp1_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp1_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp1_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp1_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp1_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp1_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp1_6 dc = $&value
echo "trim p1 a $a_p1 b $b_p1 loaded $&loaded"
echo "trim p1 a $a_p1 b $b_p1 loaded $&loaded" > codes.txt
let loaded = floor(($a_p2 + $b_p2 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp2_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp2_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp2_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp2_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp2_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp2_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp2_6 dc = $&value
echo "trim p2 a $a_p2 b $b_p2 loaded $&loaded"
echo "trim p2 a $a_p2 b $b_p2 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p3 + $b_p3 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp3_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp3_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp3_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp3_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp3_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp3_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp3_6 dc = $&value
echo "trim p3 a $a_p3 b $b_p3 loaded $&loaded"
echo "trim p3 a $a_p3 b $b_p3 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p4 + $b_p4 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp4_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp4_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp4_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp4_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp4_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp4_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp4_6 dc = $&value
echo "trim p4 a $a_p4 b $b_p4 loaded $&loaded"
echo "trim p4 a $a_p4 b $b_p4 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p5 + $b_p5 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp5_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp5_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp5_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp5_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp5_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp5_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp5_6 dc = $&value
echo "trim p5 a $a_p5 b $b_p5 loaded $&loaded"
echo "trim p5 a $a_p5 b $b_p5 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p6 + $b_p6 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp6_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp6_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp6_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp6_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp6_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp6_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp6_6 dc = $&value
echo "trim p6 a $a_p6 b $b_p6 loaded $&loaded"
echo "trim p6 a $a_p6 b $b_p6 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p7 + $b_p7 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp7_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp7_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp7_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp7_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp7_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp7_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp7_6 dc = $&value
echo "trim p7 a $a_p7 b $b_p7 loaded $&loaded"
echo "trim p7 a $a_p7 b $b_p7 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p8 + $b_p8 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp8_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp8_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp8_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp8_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp8_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp8_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp8_6 dc = $&value
echo "trim p8 a $a_p8 b $b_p8 loaded $&loaded"
echo "trim p8 a $a_p8 b $b_p8 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n1 + $b_n1 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn1_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn1_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn1_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn1_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn1_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn1_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn1_6 dc = $&value
echo "trim n1 a $a_n1 b $b_n1 loaded $&loaded"
echo "trim n1 a $a_n1 b $b_n1 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n2 + $b_n2 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn2_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn2_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn2_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn2_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn2_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn2_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn2_6 dc = $&value
echo "trim n2 a $a_n2 b $b_n2 loaded $&loaded"
echo "trim n2 a $a_n2 b $b_n2 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n3 + $b_n3 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn3_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn3_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn3_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn3_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn3_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn3_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn3_6 dc = $&value
echo "trim n3 a $a_n3 b $b_n3 loaded $&loaded"
echo "trim n3 a $a_n3 b $b_n3 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n4 + $b_n4 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn4_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn4_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn4_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn4_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn4_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn4_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn4_6 dc = $&value
echo "trim n4 a $a_n4 b $b_n4 loaded $&loaded"
echo "trim n4 a $a_n4 b $b_n4 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n5 + $b_n5 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn5_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn5_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn5_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn5_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn5_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn5_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn5_6 dc = $&value
echo "trim n5 a $a_n5 b $b_n5 loaded $&loaded"
echo "trim n5 a $a_n5 b $b_n5 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n6 + $b_n6 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn6_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn6_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn6_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn6_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn6_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn6_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn6_6 dc = $&value
echo "trim n6 a $a_n6 b $b_n6 loaded $&loaded"
echo "trim n6 a $a_n6 b $b_n6 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n7 + $b_n7 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn7_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn7_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn7_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn7_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn7_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn7_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn7_6 dc = $&value
echo "trim n7 a $a_n7 b $b_n7 loaded $&loaded"
echo "trim n7 a $a_n7 b $b_n7 loaded $&loaded" >> codes.txt

tran 10p 5200n 0 0.5n
* a 20 ps grid holds the file to the same 260001 points of doubles at every corner
let lin-tstep = 20p
linearize outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outn1 outn2 outn3 outn4 outn5 outn6 outn7 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7
set filetype=binary
write settle.raw outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outn1 outn2 outn3 outn4 outn5 outn6 outn7 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7
.endc
.end
