* dip: the supply dips from its corner value and returns, mid code, 10 pF on vref
.include cells/trenva.spice

* regulated until 100 us, falls in 20 us to low, stays there for dip, returns in 20 us and is
* held for a little over 2.5 ms after the return
.param low=0.7 dip=300u
.csparam stop={2.7m + dip}

Vdd vdd 0 pwl 0 {vdd} 100u {vdd} 120u {low} {120u + dip} {low} {140u + dip} {vdd}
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
op
let idd = -i(vdd)
let offset = abs(v(xdut.nb) - v(xdut.na))
let vsettled = v(vref)
echo "regulated: vref $&vsettled V, supply $&idd A, ota input $&offset V"
if idd < 60n
  echo "the core does not conduct"
  quit 1
end
if offset > 0.02
  echo "the loop is not in regulation"
  quit 1
end

* the regulated value moves into the plot of the transient through a variable
set regulated = $&vsettled
save v(vdd) v(vref) i(vdd)
tran 2u $&stop
let vsettled = $regulated
meas tran vstart avg v(vref) from=0 to=100u
let tail_start = stop - 0.2m
meas tran ifinal avg i(vdd) from=$&tail_start to=$&stop
let idd_na = -ifinal*1e9
echo "vref before the dip $&vstart V, supply at the end $&idd_na nA"
if abs(vstart - vsettled) > 1e-4
  echo "the transient does not start from the regulated point"
  quit 1
end

* peak above the regulated value, from the fall of the supply on
meas tran vpeak max v(vref) from=100u to=$&stop
let overshoot_pct = (vpeak - vsettled)/vsettled*100
if overshoot_pct < 0
  let overshoot_pct = 0
end

* last exit from the 1 % band of the regulated value, from the supply's return through 1.5 V
let excess = abs(v(vref) - vsettled) - 0.01*vsettled
* a run that ends outside the band gives the time from the return to its end, a lower bound
* above the row's limit, so that the miss keeps a figure
meas tran tsupply when v(vdd)=1.5 rise=1 from=100u
let tail = excess[length(excess) - 1]
let settle_supply_us = 0
if tail > 0
  echo "vref is outside 1 % of its regulated value at the end of the run"
  let settle_supply_us = (stop - tsupply)*1e6
else
  if vecmax(excess) > 0
    meas tran tsettle when excess=0 cross=last
    let settle_supply_us = (tsettle - tsupply)*1e6
  end
end
if settle_supply_us < 0
  let settle_supply_us = 0
end
print overshoot_pct settle_supply_us idd_na
.endc
.end
