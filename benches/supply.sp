* supply: vref at mid code and supply current at code 0, from power-up
.include cells/trenva.spice

* two dies on their own supplies: code 16 for the level, code 0 for the current
Vmid vdd_mid 0 pwl 0 0 50u {vdd}
Vlow vdd_low 0 pwl 0 0 50u {vdd}
Xmid vdd_mid 0 vref trim_mid0 trim_mid0 trim_mid0 trim_mid0 trim_mid4 trenva
Xlow vdd_low 0 vref_low trim_low trim_low trim_low trim_low trim_low trenva
Cload vref 0 10p
Cload_low vref_low 0 10p

* trim pins through a source resistance
Rmid0 trim_mid0 0 10k
Rmid4 trim_mid4 vdd_mid 10k
Rlow trim_low 0 10k

.control
tran 2u 5m
meas tran vref_avg avg v(vref) from=4.6m to=5m
meas tran vref_swing pp v(vref) from=4.6m to=5m
meas tran idd_avg avg i(vlow) from=4.6m to=5m
meas tran idd_mid avg i(vmid) from=4.6m to=5m
let idd_na = -idd_avg*1e9
let idd_mid_na = -idd_mid*1e9
echo "code 16 supply $&idd_mid_na nA, vref swing $&vref_swing V"

* a die stuck in the zero-current state draws only leakage and the start-up pull-up
if idd_na < 60 or idd_mid_na < 60
  echo "a die does not conduct"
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
