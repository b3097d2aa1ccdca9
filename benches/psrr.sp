* psrr: supply ripple to vref at 100 hz, 10 pF on vref, mid code
.include cells/trenva.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

* guesses of the regulated state for a plain operating point. Every node of the start-up
* branch has a dc path, so the zero-current state is no solution; the guesses on the branch's
* latches pick their released state.
.nodeset v(xdut.pg)={vdd - 0.93} v(xdut.ctl)=0.48 v(xdut.na)=0.48 v(xdut.nb)=0.48 v(xdut.gn)=1.2
.nodeset v(vref)=0.75 v(xdut.vrc)=0.75 v(xdut.g4)=0.56 v(xdut.xcore.g6)=0.68
.nodeset v(xdut.xcore.s1)=0.26 v(xdut.xcore.s2)=0.34
.nodeset v(xdut.xota.cs)=1.2 v(xdut.xota.cx)=0.48 v(xdut.xota.d8)=0.51
.nodeset v(xdut.xstartup.sense)=0 v(xdut.xstartup.released)={vdd} v(xdut.xstartup.catching)=0
.nodeset v(xdut.xstartup.caught)={vdd}
* the comparator's common node has only leakage paths while the catch-up is off. Left free,
* Newton put it at 10 to 17 V and the core at a point 5 % off with the ota inputs 5 to 10 mV
* apart (sf and ff, 1.5 V, 70 C); from 0.5 V it settles near 0.53 V.
.nodeset v(xdut.xstartup.common)=0.5

.control
* newton alone: with no gmin or source stepping a failed point falls to ngspice's transient
* operating point, whose 10 us from zero leave the core off, and the checks below fail
option gminsteps=0 srcsteps=0
save v(vdd) v(vref) i(vdd) v(xdut.na) v(xdut.nb)
op
let idd = -i(vdd)
let offset = abs(v(xdut.nb) - v(xdut.na))
echo "vref $&v(vref) V, supply $&idd A, ota input $&offset V"
if idd < 60n
  echo "the core does not conduct"
  quit 1
end
if offset > 0.02
  echo "the loop is not in regulation"
  quit 1
end
ac dec 10 10 1meg
let rejection = -db(v(vref)/v(vdd))
meas ac psrr_100hz_db find rejection at=100
.endc
.end
