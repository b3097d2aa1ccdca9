* line: vref over the supply range, quasi-static supply ramp after power-up
.include cells/trenva.spice

Vdd vdd 0 pwl 0 0 50u 1.95 5m 1.95 6.5m 1.5 7.5m 1.5
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

.control
tran 2u 7.5m
meas tran vhigh avg v(vref) from=4.7m to=5m
meas tran vlow avg v(vref) from=7.2m to=7.5m
meas tran ihigh avg i(vdd) from=4.7m to=5m
meas tran ilow avg i(vdd) from=7.2m to=7.5m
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
