* startup brownout: the supply falls from its corner value to a low level and comes back, mid code
.include cells/trenva.spice

* the supply is settled 3 ms after a 50 us ramp, falls in 20 us, stays low for dip and returns
.param low=0 dip=1m
.csparam back={3.04m + dip}
.csparam stop={7.04m + dip}
.csparam tail={6.54m + dip}

Vdd vdd 0 pwl 0 0 50u {vdd} 3m {vdd} 3.02m {low} {3.02m + dip} {low} {3.04m + dip} {vdd}
Xcore vdd 0 pg ctl na nb vref vrc gn g4 trim0 trim0 trim0 trim0 trim4 core
Xota vdd 0 pg na nb ctl gn ota
Xwires 0 pg ctl na nb vrc vref gn wires
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

* the start-up branch on a source of its own, for its standing current
Vbranch vdd vdd_branch 0
Xstartup vdd_branch 0 ctl vrc g4 pg vref na nb startup

.control
save v(vdd) v(vref) i(vdd) i(vbranch) v(ctl) v(xstartup.sense)
tran 2u $&stop
meas tran vbefore avg v(vref) from=2.5m to=3m
meas tran vfinal avg v(vref) from=$&tail to=$&stop
meas tran vswing pp v(vref) from=$&tail to=$&stop
meas tran ifinal avg i(vdd) from=$&tail to=$&stop
meas tran ibranch avg i(vbranch) from=$&tail to=$&stop
let idd_na = -ifinal*1e9
let standing_na = ibranch*1e9
echo "vref before the brownout $&vbefore V, final vref $&vfinal V, swing $&vswing V, supply $&idd_na nA"
if idd_na < 60
  echo "the core does not conduct"
  quit 1
end
if vswing > 0.002
  echo "vref has not settled"
  quit 1
end
if abs(vbefore - vfinal) > 0.001*vfinal
  echo "vref differs before and after the brownout"
  quit 1
end

* last exit from the 1 % band, from the supply coming back through 1.5 V
let excess = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran tsettle when excess=0 cross=last
meas tran tsupply when v(vdd)=1.5 rise=2
let settle_supply_us = (tsettle - tsupply)*1e6

* peak and releases from the fall of the supply on
let after = time ge 3m
meas tran vpeak max v(vref) from=3m to=$&stop
let overshoot_pct = (vpeak - vfinal)/vfinal*100
if overshoot_pct < 0
  let overshoot_pct = 0
end
let drive = v(xstartup.sense) - v(ctl)
let points = length(drive)
let releases = 0
let armed = 0
let k = 0
while k < points
  if after[k] > 0 and drive[k] > 0.3
    let armed = 1
  end
  if armed > 0 and drive[k] < 0.1
    let releases = releases + 1
    let armed = 0
  end
  let k = k + 1
end
print settle_supply_us idd_na standing_na overshoot_pct releases
.endc
.end
