* psrr sweep: supply ripple to vref from 1 Hz to 1 MHz, 10 pF on vref, mid code
.include cells/trenva.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

* guesses of the regulated state, as in the psrr bench
.nodeset v(xdut.pg)={vdd - 0.93} v(xdut.ctl)=0.48 v(xdut.na)=0.48 v(xdut.nb)=0.48 v(xdut.gn)=1.2
.nodeset v(vref)=0.75 v(xdut.vrc)=0.75 v(xdut.g4)=0.56 v(xdut.xcore.g6)=0.68
.nodeset v(xdut.xcore.s1)=0.26 v(xdut.xcore.s2)=0.34
.nodeset v(xdut.xota.cs)=1.2 v(xdut.xota.cx)=0.48 v(xdut.xota.d8)=0.51
.nodeset v(xdut.xstartup.sense)=0 v(xdut.xstartup.released)={vdd} v(xdut.xstartup.catching)=0
.nodeset v(xdut.xstartup.caught)={vdd}
* common of the catch-up comparator: see the psrr bench
.nodeset v(xdut.xstartup.common)=0.5

.control
* newton alone from the guesses, as in the psrr bench
option gminsteps=0 srcsteps=0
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
ac dec 20 1 1meg
let psrr_db = -db(v(vref)/v(vdd))
meas ac psrr_100hz_db find psrr_db at=100
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_10khz_db find psrr_db at=10k
meas ac psrr_100khz_db find psrr_db at=100k

* lowest rejection on the grid of the sweep, printed again by print because meas adds at= to its line
meas ac lowest min psrr_db from=1 to=1meg
meas ac lowest_at min_at psrr_db from=1 to=1meg
let psrr_worst_db = lowest
let psrr_worst_hz = lowest_at
print psrr_worst_db psrr_worst_hz

set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt psrr_db
.endc
.end
