* startup: power-up from 0 V in 50 us to 1 % of the final vref, 10 pF load, at a trim code
* (mid code unless the row names one), against the regulated operating point at that code
.include cells/trenva.spice

* the pins ramp with the supply through 10k, as pins tied to vdd or to ground do
.param code=16
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}

* dc value for the regulated operating point, the ramp for the power-up
Vdd vdd 0 dc {vdd} pwl 0 0 50u {vdd}
Xcore vdd 0 pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd 0 pg na nb ctl gn ota
Xwires 0 pg ctl na nb vrc vref gn wires
Cload vref 0 10p
Vtie0 tie0 0 dc {b0*vdd} pwl 0 0 50u {b0*vdd}
Vtie1 tie1 0 dc {b1*vdd} pwl 0 0 50u {b1*vdd}
Vtie2 tie2 0 dc {b2*vdd} pwl 0 0 50u {b2*vdd}
Vtie3 tie3 0 dc {b3*vdd} pwl 0 0 50u {b3*vdd}
Vtie4 tie4 0 dc {b4*vdd} pwl 0 0 50u {b4*vdd}
Rtrim0 trim0 tie0 10k
Rtrim1 trim1 tie1 10k
Rtrim2 trim2 tie2 10k
Rtrim3 trim3 tie3 10k
Rtrim4 trim4 tie4 10k

* the start-up branch on a source of its own, for its standing current
Vbranch vdd vdd_branch 0
Xstartup vdd_branch 0 ctl vrc g4 pg vref startup

* guesses of the regulated state for the operating point, as in the psrr bench, with the
* branch's latches released and the catch-up ended
.nodeset v(pg)={vdd - 0.93} v(ctl)=0.48 v(na)=0.48 v(nb)=0.48 v(gn)=1.2
.nodeset v(vref)=0.75 v(vrc)=0.75 v(g4)=0.56 v(xcore.g6)=0.68
.nodeset v(xcore.s1)=0.26 v(xcore.s2)=0.34
.nodeset v(xota.cs)=1.2 v(xota.cx)=0.48 v(xota.d8)=0.51
.nodeset v(xstartup.sense)=0 v(xstartup.released)={vdd} v(xstartup.catching)=0
.nodeset v(xstartup.caught)={vdd}

* uic starts the power-up from the guesses above where a node has no .ic: these hold every
* guessed node at 0 V, so that the power-up starts from the all-zero state
.ic v(pg)=0 v(ctl)=0 v(na)=0 v(nb)=0 v(gn)=0 v(vref)=0 v(vrc)=0 v(g4)=0 v(xcore.g6)=0
.ic v(xcore.s1)=0 v(xcore.s2)=0 v(xota.cs)=0 v(xota.cx)=0 v(xota.d8)=0
.ic v(xstartup.sense)=0 v(xstartup.released)=0 v(xstartup.catching)=0 v(xstartup.caught)=0

.control
* the regulated operating point at this code, by newton alone from the guesses: a failed point
* would fall to the transient operating point, which leaves the core off, and the check fails
option gminsteps=0 srcsteps=0
op
let idc = -i(vdd)
let vdc = v(vref)
echo "regulated: vref $&vdc V, supply $&idc A"
if idc < 60n
  echo "the core does not conduct at the operating point"
  quit 1
end
set regulated = $&vdc

* the power-up from the all-zero state: uic takes no operating point at zero supply
save v(vdd) v(vref) i(vdd) i(vbranch) v(ctl) v(xstartup.sense)
tran 2u 5m uic
let vdc = $regulated
let vref_dc_mv = vdc*1000
meas tran vfinal avg v(vref) from=4.5m to=5m
meas tran vswing pp v(vref) from=4.5m to=5m
meas tran ifinal avg i(vdd) from=4.5m to=5m
meas tran ibranch avg i(vbranch) from=4.5m to=5m
let idd_na = -ifinal*1e9
let standing_na = ibranch*1e9
echo "final vref $&vfinal V, swing $&vswing V, supply $&idd_na nA"
if idd_na < 60
  echo "the core does not conduct"
  quit 1
end
if vswing > 0.002
  echo "vref has not settled"
  quit 1
end

* last exit from the 1 % band, from the start of the ramp and from the supply at 1.5 V
let excess = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran tsettle when excess=0 cross=last
meas tran tsupply when v(vdd)=1.5 rise=1
let settle_us = tsettle*1e6
let settle_supply_us = (tsettle - tsupply)*1e6

* release: the follower stops once sense falls to within 0.1 V of ctl
let drive = v(xstartup.sense) - v(ctl)
meas tran trelease when drive=0.1 fall=last
meas tran vrelease find v(vref) at=trelease
let release_mv = vrelease*1000

meas tran vpeak max v(vref)
let peak_vref_mv = vpeak*1000
let overshoot_pct = (vpeak - vfinal)/vfinal*100
if overshoot_pct < 0
  let overshoot_pct = 0
end

* releases: falls of the drive below 0.1 V, each counted only after the drive was back above
* 0.3 V. While sense sinks slowly the loop's ripple on ctl crosses 0.1 V several times.
let points = length(drive)
let releases = 0
let armed = 0
let k = 0
while k < points
  if drive[k] > 0.3
    let armed = 1
  end
  if armed > 0 and drive[k] < 0.1
    let releases = releases + 1
    let armed = 0
  end
  let k = k + 1
end
* the end of the power-up against the regulated point at the same code: a second state that
* the branch holds reads as settled against its own end, and shows here
let vref_dc_error_pct = (vfinal - vdc)/vdc*100
print vref_dc_mv vref_dc_error_pct settle_us settle_supply_us release_mv idd_na standing_na peak_vref_mv overshoot_pct releases
.endc
.end
