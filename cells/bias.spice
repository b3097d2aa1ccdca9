* translinear stage: diode m4, two source-coupled pairs, their cascodes and the copy of m7
.subckt bias vdd vss pg g4 g6 s1 s2 vref vrc vc

* pmos sources, one 1.5/5 unit per I_P. The series pair p6h is the same channel at twice the
* length and gives 0.58 I_P, a ratio that holds to 0.3 % over 0 to 70 C.
XP4 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6 g6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6H_0 g6 pg p6h vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6H_1 p6h pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7C vrc pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* m4 of two mr1 units at I_P each, so that m4 and mr1 share one threshold
XM4 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails, units of m4: three into s1 leave 0.42 I_P for m3 beside 2.58 I_P in m6
XT1 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two units and a series pair (0.52 of a unit) into s2 leave 0.52 I_P for m5 beside I_P in
* m7 and in m7c. A pmos pair on vrc instead slowed the charge of vrc, and start-up at ss_cold
* took 4.5 ms.
XT2 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2H_0 s2 g4 t2h vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2H_1 t2h g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* junctions on g4 against the leakage of the pairs. At 20 to 30 pA a unit the junction leakage
* of s1, s2, g6, vref and vrc adds to the currents of m3 and m5 and bent vref down by 8 to
* 10 ppm/C towards 70 C. The same leakage on g4 takes current from m4 and so from the tails.
* These are the dummies at the left ends of the pair rows, gate on vss, both diffusions on g4.
XLK g4 vss g4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=30 mult=30 ad=0.435 as=0.435 pd=3.58 ps=3.58

* the pair units below share every diffusion with a neighbour in the drawn arrays, so each
* carries half a region

* first pair: m3 against the base of m6. The branch currents give I6*I7/(I3*I5) of about 12,
* which puts the zero slope near code 12.
XM3 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=203 mult=203 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
* 36 base units: a code step adds a 36th of the base, about 8 ppm/C at the zero slope
XM6 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=36 mult=36 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* second pair: m5 against the base of m7 at vref
XM5 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=155 mult=155 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=36 mult=36 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* cascodes on vc hold the drains of m3 and m5 near 0.7 V. At 20 pA a unit the subthreshold
* current follows the drain, and with the drains on vdd the line sensitivity was 2 %/V.
XM3C vdd vc d3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5C vdd vc d5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* unloaded copy of m7 at code 12 makes the mr1 gate line vrc. It follows the core current at
* once, where vref lags on its 10 pF load.
XM7C vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=48 mult=48 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
.ends bias
