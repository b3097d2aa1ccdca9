* trim: binary groups of m6 and m7 segments, switched at their gates from the code pins
.subckt trim vdd vss g6 s1 vref s2 trim0 trim1 trim2 trim3 trim4

* segments are pair units, drawn in the pair arrays with their diffusions shared. The switches
* pass the diode gate to an on segment and ground an off one, so no switch carries the core
* current; an off segment leaks 1e-5 of its on current.

* bit 0
XIN0 off0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP0 off0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN0 on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP0 on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_0 gs6_0 on0 g6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD6_0 gs6_0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7_0 gs7_0 on0 vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD7_0 gs7_0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6_0 g6 gs6_0 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7_0 vref gs7_0 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* bit 1
XIN1 off1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 off1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN1 on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP1 on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_1 gs6_1 on1 g6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD6_1 gs6_1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7_1 gs7_1 on1 vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD7_1 gs7_1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6_1 g6 gs6_1 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=2 mult=2 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7_1 vref gs7_1 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=2 mult=2 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* bit 2
XIN2 off2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 off2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN2 on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP2 on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_2 gs6_2 on2 g6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD6_2 gs6_2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7_2 gs7_2 on2 vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD7_2 gs7_2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6_2 g6 gs6_2 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=4 mult=4 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7_2 vref gs7_2 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=4 mult=4 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* bit 3
XIN3 off3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 off3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN3 on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP3 on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_3 gs6_3 on3 g6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD6_3 gs6_3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7_3 gs7_3 on3 vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD7_3 gs7_3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6_3 g6 gs6_3 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=8 mult=8 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7_3 vref gs7_3 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=8 mult=8 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* bit 4, the msb
XIN4 off4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 off4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN4 on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP4 on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_4 gs6_4 on4 g6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD6_4 gs6_4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7_4 gs7_4 on4 vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD7_4 gs7_4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6_4 g6 gs6_4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=16 mult=16 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7_4 vref gs7_4 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=16 mult=16 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
.ends trim
