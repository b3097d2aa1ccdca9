* five-transistor ota with a nulled miller capacitor from ctl to nb
.subckt ota vdd vss pg na nb ctl gn

* tail of four I_P: the ota gm must exceed the gm of ms so that the
* zero of the miller path stays above the crossover
XMT cs pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pmos pair of eight 5/1 units a side, well at the common source: at ss_cold and 1.5 V
* the pair needs 0.95 V of source-gate voltage as 4/3 devices, which left the tail 33 mV
XMA d8 na cs cs sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB ctl nb cs cs sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos mirror, na on the diode side
XM8 d8 d8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM9 ctl d8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* miller mim in series with a nulling stack of six mr1 units, about 4/gm of the ota
XCC ctl cx sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRN_0 cx gn n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN_1 n1 gn n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN_2 n2 gn n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN_3 n3 gn n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN_4 n4 gn n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN_5 n5 gn nb vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate line gn of the nulling stack: a diode stack of mr1 units on a copy of m1, so that
* the stack sits one mr1 gate voltage above nb and keeps mr1's overdrive with body effect;
* gn also biases the cascodes of the translinear stage
XMG gn pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRG_0 gn gn g1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRG_1 g1 gn g2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRG_2 g2 gn g3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRG_3 g3 gn gz vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZ gz gz vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire loads
Cw_ctl ctl vss 15f
Cw_cs cs vss 40f
.ends ota
