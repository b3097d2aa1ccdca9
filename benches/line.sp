* line: vref over the supply range, quasi-static supply ramps from the regulated state
.include cells/trenva.spice

Vdd vdd 0 pwl 0 {vdd} 0.5m {vdd} 1m 1.95 3.5m 1.95 5m 1.5 7m 1.5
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
* newton alone from the guesses: a failed point would fall to the transient operating point,
* which leaves the core off, and the checks below fail
option gminsteps=0 srcsteps=0
save v(vref) i(vdd) v(xdut.na) v(xdut.nb)
op
let idd = -i(vdd)
let offset = abs(v(xdut.nb) - v(xdut.na))
echo "regulated: vref $&v(vref) V, supply $&idd A, ota input $&offset V"
if idd < 60n
  echo "the core does not conduct"
  quit 1
end
if offset > 0.02
  echo "the loop is not in regulation"
  quit 1
end

* steps of at most 5 us. With 2 us the figure is the same in every printed digit at the three
* corners, and with 10 us it moved by 8 parts in 10^4.
tran 5u 7m
meas tran vhigh avg v(vref) from=3.2m to=3.5m
meas tran vlow avg v(vref) from=6.7m to=7m
meas tran ihigh avg i(vdd) from=3.2m to=3.5m
meas tran ilow avg i(vdd) from=6.7m to=7m
let ilow_na = -ilow*1e9
let ihigh_na = -ihigh*1e9
echo "vref $&vlow V at 1.5 V, $&vhigh V at 1.95 V, supply $&ilow_na to $&ihigh_na nA"
if ilow_na < 60 or ihigh_na < 60
  echo "the core does not conduct"
  quit 1
end

* magnitude of the slope, so that a falling vref is judged like a rising one
let line_pct_per_v = 100*abs(vhigh - vlow)/(0.45*(vhigh + vlow)/2)
print line_pct_per_v
.endc
.end
