* startup: power-up from 0 V in 50 us to 1 % of the final vref, mid code, 10 pF load
.include cells/trenva.spice

Vdd vdd 0 pwl 0 0 50u {vdd}
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

.control
save v(vref) i(vdd) v(xdut.ctl) v(xdut.xstartup.sense) v(xdut.na) v(xdut.nb)
tran 2u 8m
meas tran vfinal avg v(vref) from=7.5m to=8m
meas tran vswing pp v(vref) from=7.5m to=8m
meas tran ifinal avg i(vdd) from=7.5m to=8m
let idd_na = -ifinal*1e9
echo "final vref $&vfinal V, swing $&vswing V, supply $&idd_na nA"
if idd_na < 60
  echo "the core does not conduct"
  quit 1
end
if vswing > 0.002
  echo "vref has not settled"
  quit 1
end

* last exit from the 1 % band
let excess = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran tsettle when excess=0 cross=last
let settle_us = tsettle*1e6

* release: the injector stops once sense falls back to ctl
let drive = v(xdut.xstartup.sense) - v(xdut.ctl)
meas tran trelease when drive=0.1 fall=last
meas tran vrelease find v(vref) at=trelease
let release_mv = vrelease*1000

* peak vref, and injector releases as falls of the drive through 0.1 V
meas tran vpeak max v(vref)
let peak_vref_mv = vpeak*1000
let injecting = drive gt 0.1
let points = length(injecting)
let before = injecting[0,points-2]
let after = injecting[1,points-1]
let releases = floor(mean(before*(1 - after))*(points - 1) + 0.5)
print settle_us release_mv idd_na peak_vref_mv releases
.endc
.end
