* translinear stage: diode m4, two source-coupled pairs, their cascodes and the copy of m7
.subckt bias vdd vss pg g4 g6 s1 s2 vref vrc vc

* pmos sources, one 1.5/5 unit per I_P
XP4 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6 g6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7C vrc pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* m4 of three mr1 units, so that m4 and mr1 share one threshold
XM4 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails: 3 I_P into s1 (m3, m6), 3 I_P into s2 (m5, m7, m7c)
XT1 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first pair: m3 against the base of m6
* 175 units put the zero slope near code 10 and keep s1 above 150 mV at 0 C and code 31
XM3 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=175 mult=175 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ten base units: each code step adds a tenth of the base
XM6 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=10 mult=10 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second pair: m5 against the base of m7 at vref
XM5 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=175 mult=175 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=10 mult=10 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascodes on vc hold the drains of m3 and m5 near 0.7 V. At 60 pA a unit the subthreshold
* current follows the drain, and with the drains on vdd the line sensitivity was 2 %/V.
XM3C vdd vc d3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5C vdd vc d5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* unloaded copy of m7 at code 10 makes the mr1 gate line vrc. It follows the core current
* at once, where vref lags on its 10 pF load.
XM7C vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=20 mult=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bias
