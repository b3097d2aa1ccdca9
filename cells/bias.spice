* bias.spice, typed out by cells/generate.py: edit the script, not this file
.subckt bias vdd vss pg g4 g6 s1 s2 vref vrc vc
* pmos sources from pg, one unit per I_P
XP4_0 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4_1 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4_2 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6_0 g6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6_1 g6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7C vrc pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

* diode m4, in mr1 units so that mr1 and m4 share one threshold
XM4_0 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4_1 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4_2 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails: 3 I_P at s1, 3 I_P at s2 (m5, m7 and the m7 copy)
XT1_0 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT1_1 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT1_2 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2_0 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2_1 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2_2 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.0 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first pair: m3 against the base of diode m6
XM3_0 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_1 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_2 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_3 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_4 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_5 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_6 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_7 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_8 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_9 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_10 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_11 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_12 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_13 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_14 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_15 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_16 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_17 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_18 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_19 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_20 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_21 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_22 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_23 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_24 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_25 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_26 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_27 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_28 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_29 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_30 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_31 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_32 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_33 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_34 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_35 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_36 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_37 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_38 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_39 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_40 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_41 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_42 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_43 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_44 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_45 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_46 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_47 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_48 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_49 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_50 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_51 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_52 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_53 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_54 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_55 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_56 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_57 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_58 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_59 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_60 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_61 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_62 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_63 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_64 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_65 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_66 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_67 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_68 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_69 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_70 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_71 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_72 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_73 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_74 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_75 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_76 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_77 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_78 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_79 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_80 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_81 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_82 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_83 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_84 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_85 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_86 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_87 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_88 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_89 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_90 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_91 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_92 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_93 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_94 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_95 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_96 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_97 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_98 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_99 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_100 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_101 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_102 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_103 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_104 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_105 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_106 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_107 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_108 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_109 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_110 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_111 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_112 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_113 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_114 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_115 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_116 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_117 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_118 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_119 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_120 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_121 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_122 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_123 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_124 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_125 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_126 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_127 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_128 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_129 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_130 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_131 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_132 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_133 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_134 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_135 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_136 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_137 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_138 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_139 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_140 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_141 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_142 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_143 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_144 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_145 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_146 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_147 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_148 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_149 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_150 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_151 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_152 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_153 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_154 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_155 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_156 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_157 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_158 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_159 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_160 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_161 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_162 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_163 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_164 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_165 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_166 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_167 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_168 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_169 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_170 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_171 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_172 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_173 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3_174 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_0 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_1 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_2 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_3 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_4 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_5 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_6 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_7 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_8 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6_9 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second pair: m5 against the base of diode m7 at vref
XM5_0 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_1 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_2 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_3 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_4 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_5 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_6 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_7 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_8 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_9 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_10 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_11 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_12 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_13 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_14 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_15 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_16 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_17 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_18 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_19 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_20 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_21 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_22 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_23 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_24 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_25 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_26 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_27 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_28 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_29 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_30 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_31 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_32 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_33 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_34 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_35 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_36 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_37 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_38 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_39 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_40 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_41 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_42 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_43 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_44 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_45 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_46 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_47 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_48 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_49 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_50 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_51 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_52 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_53 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_54 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_55 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_56 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_57 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_58 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_59 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_60 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_61 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_62 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_63 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_64 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_65 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_66 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_67 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_68 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_69 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_70 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_71 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_72 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_73 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_74 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_75 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_76 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_77 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_78 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_79 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_80 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_81 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_82 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_83 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_84 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_85 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_86 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_87 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_88 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_89 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_90 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_91 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_92 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_93 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_94 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_95 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_96 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_97 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_98 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_99 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_100 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_101 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_102 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_103 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_104 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_105 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_106 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_107 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_108 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_109 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_110 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_111 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_112 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_113 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_114 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_115 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_116 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_117 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_118 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_119 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_120 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_121 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_122 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_123 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_124 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_125 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_126 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_127 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_128 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_129 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_130 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_131 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_132 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_133 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_134 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_135 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_136 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_137 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_138 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_139 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_140 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_141 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_142 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_143 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_144 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_145 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_146 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_147 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_148 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_149 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_150 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_151 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_152 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_153 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_154 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_155 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_156 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_157 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_158 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_159 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_160 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_161 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_162 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_163 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_164 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_165 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_166 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_167 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_168 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_169 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_170 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_171 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_172 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_173 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5_174 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_0 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_1 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_2 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_3 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_4 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_5 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_6 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_7 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_8 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7_9 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascodes hold the drains of m3 and m5 near 0.7 V; in deep subthreshold their
* currents follow the drain voltage, which set the line sensitivity at 2 %/V
XM3C vdd vc d3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5C vdd vc d5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

* unloaded copy of m7 at code 10 drives the mr1 gate line vrc;
* it follows the core current at once, where vref lags behind its 10 pF load
XM7C_0 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_1 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_2 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_3 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_4 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_5 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_6 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_7 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_8 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_9 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_10 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_11 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_12 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_13 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_14 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_15 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_16 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_17 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_18 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7C_19 vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.0 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bias
