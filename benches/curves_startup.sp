* startup waveform: vref and supply current from a 50 us supply ramp, mid code, 10 pF load
.include cells/trenva.spice

Vdd vdd 0 pwl 0 0 50u {vdd}
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

.control
save v(vref) v(vdd) i(vdd)
tran 2u 8m
meas tran vfinal avg v(vref) from=7.5m to=8m
meas tran vswing pp v(vref) from=7.5m to=8m
meas tran ifinal avg i(vdd) from=7.5m to=8m
let idd_na = -ifinal*1e9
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
meas tran vpeak max v(vref)
let peak_mv = vpeak*1000
let final_mv = vfinal*1000
let overshoot_mv = peak_mv - final_mv
print settle_us final_mv peak_mv overshoot_mv idd_na

* time, vdd, vref and supply current in four pairs of columns
let supply_a = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) v(vref) supply_a
.endc
.end
