* beta multiplier with a mos resistor, and the level shift that sets pg
.subckt bmult vdd vss pg ctl na nb vrc g4

* m1 diode, m2 eight units against it: ln(K2/K1) = ln 8
XM1 na na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 nb na nr vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* mr1: eight 0.5/15 units in series (L/W 240), sized for I_P near 9 nA at typical
XR1_0 nr vrc r1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_1 r1 vrc r2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_2 r2 vrc r3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_3 r3 vrc r4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_4 r4 vrc r5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_5 r5 vrc r6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_6 r6 vrc r7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_7 r7 vrc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror, same unit as the bias sources
XMP1 na pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* level shift: ms sinks the diode mpd, whose gate is the line pg
XMPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS pg ctl bound vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bound under ms: two m4 units on g4 carry twice the ms current in saturation, so in regulation
* they sit in triode about VT*ln 2 deep. After a supply dip g4 is low while the ota holds ctl at
* its top, and they hold ms to twice the current of one unit at the present g4; with ms alone
* the pmos sources ran to about 60 times I_P and vref peaked 60 % high.
XMB bound g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bmult
