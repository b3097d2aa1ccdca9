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
Xstartup vdd_branch 0 ctl vrc g4 pg vref na nb startup

* guesses for the regulated operating point: first the fixed ones of the psrr bench, then the
* values of the core's nodes at the end of the power-up, through the parameters below; the
* branch's latches take their released state with the catch-up ended
.param ns_pg={vdd - 0.93} ns_ctl=0.48 ns_na=0.48 ns_nb=0.48 ns_gn=1.2 ns_vref=0.75 ns_vrc=0.75
.param ns_g4=0.56 ns_g6=0.68 ns_s1=0.26 ns_s2=0.34 ns_cs=1.2 ns_cx=0.48 ns_d8=0.51
.nodeset v(pg)={ns_pg} v(ctl)={ns_ctl} v(na)={ns_na} v(nb)={ns_nb} v(gn)={ns_gn}
.nodeset v(vref)={ns_vref} v(vrc)={ns_vrc} v(g4)={ns_g4} v(xcore.g6)={ns_g6}
.nodeset v(xcore.s1)={ns_s1} v(xcore.s2)={ns_s2}
.nodeset v(xota.cs)={ns_cs} v(xota.cx)={ns_cx} v(xota.d8)={ns_d8}
.nodeset v(xstartup.sense)=0 v(xstartup.released)={vdd} v(xstartup.catching)=0
.nodeset v(xstartup.caught)={vdd}
* the comparator's common node has only leakage paths while the catch-up is off. Left free,
* Newton put it at 10 to 17 V and the core at a point 5 % off with the ota inputs 5 to 10 mV
* apart (sf and ff, 1.5 V, 70 C); from 0.5 V it settles near 0.53 V.
.nodeset v(xstartup.common)=0.5

* uic starts the power-up from the guesses above where a node has no .ic: these hold every
* guessed node at 0 V, so that the power-up starts from the all-zero state
.ic v(pg)=0 v(ctl)=0 v(na)=0 v(nb)=0 v(gn)=0 v(vref)=0 v(vrc)=0 v(g4)=0 v(xcore.g6)=0
.ic v(xcore.s1)=0 v(xcore.s2)=0 v(xota.cs)=0 v(xota.cx)=0 v(xota.d8)=0
.ic v(xstartup.sense)=0 v(xstartup.released)=0 v(xstartup.catching)=0 v(xstartup.caught)=0
.ic v(xstartup.common)=0

.control
* the regulated operating point at this code, by newton alone with no gmin or source stepping:
* a failed point falls to the transient operating point, which leaves the core off. A point is
* taken only with the ota inputs within 20 mV (the psrr bench's bound, above the ota's offset
* under mismatch), a supply between 60 nA and 1 uA and the start-up branch below 2 nA, so that
* a state that the branch holds is never taken as the regulated one. The fixed guesses come
* first; the end of the power-up and then 1e13 ohm from every node to ground (which moves vref
* by about 0.03 %) are tried only where they fail. Newton can need more than the default 100
* iterations.
option gminsteps=0 srcsteps=0 itl1=1000
set found = 0
op
let idc = -i(vdd)
let offset = abs(v(nb) - v(na))
let ibr = i(vbranch)
let vdc = v(vref)
echo "newton from the guesses of the psrr bench: vref $&vdc V, supply $&idc A, ota input $&offset V, branch $&ibr A"
if idc > 60n and idc < 1u and offset < 20m and abs(ibr) < 2n
  set found = 1
  set regulated = $&vdc
end

* the power-up from the all-zero state: uic takes no operating point at zero supply
save v(vdd) v(vref) i(vdd) i(vbranch) v(ctl) v(xstartup.sense) v(pg) v(na) v(nb) v(gn) v(vrc)
save v(g4) v(xcore.g6) v(xcore.s1) v(xcore.s2) v(xota.cs) v(xota.cx) v(xota.d8)
tran 2u 5m uic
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
* where the fixed guesses failed, newton from the end of the power-up, then with the shunts
let last = length(v(vref)) - 1
let e_pg = v(pg)[last]
let e_ctl = v(ctl)[last]
let e_na = v(na)[last]
let e_nb = v(nb)[last]
let e_gn = v(gn)[last]
let e_vref = v(vref)[last]
let e_vrc = v(vrc)[last]
let e_g4 = v(g4)[last]
let e_g6 = v(xcore.g6)[last]
let e_s1 = v(xcore.s1)[last]
let e_s2 = v(xcore.s2)[last]
let e_cs = v(xota.cs)[last]
let e_cx = v(xota.cx)[last]
let e_d8 = v(xota.d8)[last]
set s_pg = $&e_pg
set s_ctl = $&e_ctl
set s_na = $&e_na
set s_nb = $&e_nb
set s_gn = $&e_gn
set s_vref = $&e_vref
set s_vrc = $&e_vrc
set s_g4 = $&e_g4
set s_g6 = $&e_g6
set s_s1 = $&e_s1
set s_s2 = $&e_s2
set s_cs = $&e_cs
set s_cx = $&e_cx
set s_d8 = $&e_d8
if $found = 0
  alterparam ns_pg = $s_pg
  alterparam ns_ctl = $s_ctl
  alterparam ns_na = $s_na
  alterparam ns_nb = $s_nb
  alterparam ns_gn = $s_gn
  alterparam ns_vref = $s_vref
  alterparam ns_vrc = $s_vrc
  alterparam ns_g4 = $s_g4
  alterparam ns_g6 = $s_g6
  alterparam ns_s1 = $s_s1
  alterparam ns_s2 = $s_s2
  alterparam ns_cs = $s_cs
  alterparam ns_cx = $s_cx
  alterparam ns_d8 = $s_d8
  reset
  op
  let idc = -i(vdd)
  let offset = abs(v(nb) - v(na))
  let ibr = i(vbranch)
  let vdc = v(vref)
  echo "newton from the end of the power-up: vref $&vdc V, supply $&idc A, ota input $&offset V, branch $&ibr A"
  if idc > 60n and idc < 1u and offset < 20m and abs(ibr) < 2n
    set found = 1
    set regulated = $&vdc
  end
end
if $found = 0
  option rshunt=1e13
  reset
  op
  let idc = -i(vdd)
  let offset = abs(v(nb) - v(na))
  let ibr = i(vbranch)
  let vdc = v(vref)
  echo "newton from the end of the power-up with the shunts: vref $&vdc V, supply $&idc A, ota input $&offset V, branch $&ibr A"
  if idc > 60n and idc < 1u and offset < 20m and abs(ibr) < 2n
    set found = 1
    set regulated = $&vdc
  end
end
setplot tran1
print settle_us settle_supply_us release_mv idd_na standing_na peak_vref_mv overshoot_pct releases

* the end of the power-up against the regulated point at the same code: a second state that
* the branch holds reads as settled against its own end, and shows here. Where no guess leads
* newton to the regulated point, neither figure is printed, so that the row that reads it fails
* there as not measured, and the figures of the power-up above still stand.
if $found = 0
  echo "newton does not find the regulated operating point from any of the three guesses"
else
  let vdc = $regulated
  let vref_dc_mv = vdc*1000
  let vref_dc_error_pct = (vfinal - vdc)/vdc*100
  print vref_dc_mv vref_dc_error_pct
end
.endc
.end
