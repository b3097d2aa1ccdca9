* translinear stage: diode m4, two source-coupled pairs, their cascodes and the copy of m7
.subckt bias vdd vss pg g4 g6 s1 s2 vref vrc vc

* pmos sources, one 1.5/5 unit per I_P
XP4 g4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP6 g6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7C vrc pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* m4 of two mr1 units at I_P each, so that m4 and mr1 share one threshold
XM4 g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails, units of m4: four into s1 for m3 (I_P) and m6 (3 I_P), four into s2 for m5 (I_P),
* m7 (2 I_P) and m7c (I_P). m3 and m5 keep a whole I_P because each is the difference of a tail
* and its pmos sources: at 0.4 I_P one mismatch sample of 30 lost five sixths of the m3 current.
XT1 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2 s2 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the pair units below share every diffusion with a neighbour in the drawn arrays, so each
* carries half a region

* first pair: m3 against the base of m6. With I6*I7/(I3*I5) of about 6.6 the zero slope sits
* near code 12.
XM3 d3 g4 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=239 mult=239 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
* 36 base units: a code step adds a 36th of the base, about 8 ppm/C at the zero slope
XM6 g6 g6 s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=36 mult=36 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* second pair: m5 against the base of m7 at vref
XM5 d5 g6 s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=247 mult=247 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XM7 vref vref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=36 mult=36 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* cascodes on vc hold the drains of m3 and m5 near 0.7 V. At 40 pA a unit the subthreshold
* current follows the drain, and with the drains on vdd the line sensitivity was 2 %/V.
XM3C vdd vc d3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5C vdd vc d5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* unloaded copy of m7 makes the mr1 gate line vrc. It follows the core current at once, where
* vref lags on its 10 pF load. At half the current of m7 its 28 units copy m7 near code 20,
* so vrc sits 6 mV below vref at the zero slope, which lowers I_P and the supply by 5 %.
XM7C vrc vrc s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=28 mult=28 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
.ends bias
