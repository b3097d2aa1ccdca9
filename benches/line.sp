* line: vref over the supply range, quasi-static supply ramps after power-up to the corner supply
.include cells/trenva.spice

Vdd vdd 0 pwl 0 0 50u {vdd} 4m {vdd} 4.5m 1.95 7m 1.95 8.5m 1.5 10.5m 1.5
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

.control
tran 2u 10.5m
meas tran vhigh avg v(vref) from=6.7m to=7m
meas tran vlow avg v(vref) from=10.2m to=10.5m
meas tran ihigh avg i(vdd) from=6.7m to=7m
meas tran ilow avg i(vdd) from=10.2m to=10.5m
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
