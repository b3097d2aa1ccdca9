* psrr sweep: supply ripple to vref from 1 Hz to 1 MHz, 10 pF on vref, mid code
.include cells/trenva.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref trim0 trim0 trim0 trim0 trim4 trenva
Cload vref 0 10p
Rtrim0 trim0 0 10k
Rtrim4 trim4 vdd 10k

.control
* operating point at the end of a 6 ms transient from zero, as in the psrr bench
optran 0 0 0 1u 6m 0
op
let idd = -i(vdd)
let offset = abs(v(xdut.nb) - v(xdut.na))
echo "vref $&v(vref) V, supply $&idd A, ota input $&offset V"
if idd < 60n
  echo "the core does not conduct"
  quit 1
end
if offset > 0.02
  echo "the loop is not in regulation"
  quit 1
end
ac dec 20 1 1meg
let psrr_db = -db(v(vref)/v(vdd))
meas ac psrr_100hz_db find psrr_db at=100
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_10khz_db find psrr_db at=10k
meas ac psrr_100khz_db find psrr_db at=100k

* lowest rejection on the grid of the sweep, printed again by print because meas adds at= to its line
meas ac lowest min psrr_db from=1 to=1meg
meas ac lowest_at min_at psrr_db from=1 to=1meg
let psrr_worst_db = lowest
let psrr_worst_hz = lowest_at
print psrr_worst_db psrr_worst_hz

set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt psrr_db
.endc
.end
