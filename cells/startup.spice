* start-up: a latched pull-up and a follower into ctl until a copy of mr1 on vrc conducts over
* a guard on the tail line, then a catch-up of vref to vrc
.subckt startup vdd vss ctl vrc g4 pg vref na nb

* pull-up of forty 0.75/20 units with gates on vss: about 20 nA at tt, 8 nA at ss_cold and
* 30 nA at ff_hot, with no bias needed. The 0.42 to 0.55 um bin fails at ss.
XPU0 vdd vss u1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU1 u1 vss u2 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU2 u2 vss u3 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU3 u3 vss u4 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU4 u4 vss u5 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU5 u5 vss u6 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU6 u6 vss u7 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU7 u7 vss u8 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU8 u8 vss u9 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU9 u9 vss u10 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU10 u10 vss u11 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU11 u11 vss u12 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU12 u12 vss u13 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU13 u13 vss u14 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU14 u14 vss u15 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU15 u15 vss u16 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU16 u16 vss u17 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU17 u17 vss u18 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU18 u18 vss u19 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU19 u19 vss u20 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU20 u20 vss u21 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU21 u21 vss u22 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU22 u22 vss u23 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU23 u23 vss u24 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU24 u24 vss u25 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU25 u25 vss u26 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU26 u26 vss u27 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU27 u27 vss u28 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU28 u28 vss u29 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU29 u29 vss u30 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU30 u30 vss u31 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU31 u31 vss u32 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU32 u32 vss u33 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU33 u33 vss u34 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU34 u34 vss u35 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU35 u35 vss u36 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU36 u36 vss u37 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU37 u37 vss u38 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU38 u38 vss u39 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPU39 u39 vss u40 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* switch at the foot of the stack, open once released is high. At the top it left the forty
* stack nodes at 0 V against their n-well, and their junctions leaked 60 pA at 0 C.
XPUS u40 released sense vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* sensor: eight 2/15 units on the mr1 gate line, over a guard on the tail line. The guard
* keeps sense high while vrc holds charge but the core carries no current.
XSN0 sense vrc r1 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 r1 vrc r2 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 r2 vrc r3 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 r3 vrc r4 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4 r4 vrc r5 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN5 r5 vrc r6 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN6 r6 vrc r7 vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN7 r7 vrc guard vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG guard g4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp of two diodes on sense, the lower one a third of ms in w/l
XCL0 sense sense cl vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCL1 cl cl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* slows the rise of sense, so that a restart at full supply lifts ctl over tens of microseconds
XCAP vss sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injector: followers from vdd with their gates on sense, into ctl and into vref
XINJ vdd sense ctl vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPRE vdd sense vref vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* weak follower into g4, a tenth of xinj in w/l: it lifts g4 to about 75 mV below cl while the
* injector works. g4 carries the gates of m3 and the tails, about 7 pF; without it the tails lagged
* the injected current, p7 charged vref on its own and vref overshot by 12 % at tt and 0 C.
XPG vdd sense g4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equalizer: one mr1 unit from nb to na with its gate on sense, on while the injector works.
* During the ramp mr1 is starved, nb runs to vdd and the miller capacitor keeps that charge.
* Through the unit nb follows na, so the ota sees the sign of the multiplier's branch imbalance
* at once instead of sinking its whole tail from ctl against the injector until that imbalance,
* a fraction of a nanoampere, has discharged the capacitor; without it two of 30 mismatch
* samples at tt, 0 C and code 31 released only after 4 and 6.5 ms. Two units in series slowed
* ngspice at the start of the ramp about tenfold. Off once sense is at vss, about 0.4 V below
* na and nb.
XEQ nb sense na vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* a copy of the lower clamp diode loads ctl, so that ctl stays below cl and ms carries at most
* about three times the pull-up current. With ctl 70 mV above its regulated level at ss_cold
* and 0 C, nb ran to the supply, the miller capacitor lifted ctl to 0.84 V and vref to 1.3 V.
XLIM ctl cl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch: released is held low through sense while the injector works, and pulled up by a
* quarter copy of I_P from pg once the sensor has pulled sense down
XHOLD released sense vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XREL released pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* 1 pF holds released where a supply dip left it. After 1 ms at 0.45 V at ss_cold and 0 C the
* core came back half alive, the quarter copy set the latch again within 160 us, before the
* pull-up could lift sense, and the core stayed at 5 nA with vref at 518 mV.
XRC released vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* dead core: pg near vdd and g4 near vss turn on xdet, which draws its current from pg and arms
* the latch again through eight copies. In regulation pg - g4 is at most 0.63 V (ff_hot) and
* the n-well on vdd raises the threshold of xdet, so it leaks about 20 pA there, and the eight
* copies make most of the 0.27 nA that the branch then draws.
XDET dead g4 pg vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDEAD dead dead vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XARM released dead vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* catch-up: three copies of I_P into vref while the comparator finds vref below vrc. Once
* caught is at vdd, the switch and xpre leak less than 0.5 pA into vref at ff_hot and 70 C.
XCU feed pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCUS vref caught feed vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* comparator with a pmos mirror: caught falls while vrc is above vref by more than n*VT*ln 2,
* about 21 mV at 0 C, since the vref side has two units against one. In regulation vrc lies up
* to n*VT*ln(67/56), about 7 mV, above vref at code 31 (m7c copies m7 near code 20), so the
* catch-up lets go at every code; with one unit a side it held vref 5 % high at codes 30 and 31.
* Three units ended a 1 ms dip to 0.7 V at ss_cold and 0 C too early to help the core back.
XCA mirror vref common vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCB caught vrc common vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCM mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCMY caught mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCTS common catching tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCT tail g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* catching is set while the latch holds the pull-up on or vref is behind, and cleared by a g4
* copy once both have ended. The comparator is then off and caught stays at vdd.
XSETW catching released vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSETC catching caught vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCLR catching g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDONE caught catching vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends startup
