* supply: vref at mid code and supply current at code 0, from power-up
.include cells/trenva.spice

* one die, code 16 for the level, then code 0 for the current once its msb pin has fallen at
* 5.1 ms. A second die powered up at code 0 would double the run, most of which is the power-up.
Vdd vdd 0 pwl 0 0 50u {vdd}
Vmsb msb 0 pwl 0 0 50u {vdd} 5.1m {vdd} 5.101m 0
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p

* trim pins through a source resistance
Rtrim0 trim0 0 10k
Rtrim4 trim4 msb 10k

.control
save v(vref) i(vdd)
tran 2u 7.5m
meas tran vref_avg avg v(vref) from=4.6m to=5m
meas tran vref_swing pp v(vref) from=4.6m to=5m
meas tran idd_mid avg i(vdd) from=4.6m to=5m
meas tran idd_avg avg i(vdd) from=7.1m to=7.5m
let idd_na = -idd_avg*1e9
let idd_mid_na = -idd_mid*1e9
echo "code 16 supply $&idd_mid_na nA, vref swing $&vref_swing V"

* a die stuck in the zero-current state draws only leakage and the start-up pull-up
if idd_na < 60 or idd_mid_na < 60
  echo "the die does not conduct"
  quit 1
end
if vref_swing > 0.005
  echo "vref has not settled"
  quit 1
end
let vref_mv = vref_avg*1000
print vref_mv idd_na
.endc
.end
