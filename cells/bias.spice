* translinear stage: diode m4, two source-coupled pairs, their cascodes and the copy of m7
.subckt bias vdd vss pg g4 g6 s1 s2 vref vrc vc

* pmos sources, one 1.5/5 unit per I_P. A series pair of units is the same channel at twice
* the length: it gives 0.58 I_P, and the ratio holds to 0.2 % over 0 to 70 C.
XP4 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6 g6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6H_0 g6 pg p6h vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6H_1 p6h pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7C_0 vrc pg p7c vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7C_1 p7c pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* m4 of two mr1 units at I_P each, so that m4 and mr1 share one threshold
XM4 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails, whole units of m4: 3 I_P into s1 leaves 0.42 I_P for m3 beside 2.58 I_P in m6,
* and 2 I_P into s2 leaves 0.42 I_P for m5 beside I_P in m7 and 0.58 I_P in m7c
XT1 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* junctions on g4 against the leakage of the pairs. At about 25 pA a unit the junction leakage
* of s1, s2, g6, vref and vrc adds to the currents of m3 and m5 and bent vref down by 8 to
* 10 ppm/C towards 70 C. The same leakage on g4 takes current from m4 and so from the tails.
* These are the row-end dummies of the pair arrays, gate on vss, both diffusions on g4.
XLK g4 vss g4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=56 mult=56 ad=0.435 as=0.435 pd=3.58 ps=3.58

* the pair units below share every diffusion with a neighbour in the drawn arrays, so each
* carries half a region

* first pair: m3 against the base of m6. The branch currents give I6*I7/(I3*I5) of about 15,
* which puts the zero slope near code 14.
XM3 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=185 mult=185 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
* 36 base units: a code step adds a 36th of the base, about 7.6 ppm/C at the zero slope
XM6 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=36 mult=36 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* second pair: m5 against the base of m7 at vref
XM5 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=157 mult=157 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=36 mult=36 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* cascodes on vc hold the drains of m3 and m5 near 0.7 V. At 25 pA a unit the subthreshold
* current follows the drain, and with the drains on vdd the line sensitivity was 2 %/V.
XM3C vdd vc d3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5C vdd vc d5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* unloaded copy of m7 near code 12 (0.58 I_P in 28 units) makes the mr1 gate line vrc. It
* follows the core current at once, where vref lags on its 10 pF load.
XM7C vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=28 mult=28 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
.ends bias
