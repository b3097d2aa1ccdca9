* trim sweep: vref of one die over temperature at each code of a range, core and ota in regulation
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice

.param first={first} step={step}
.include {root}/benches/trim_top.spice

* no start-up branch: in regulation it only leaks into ctl, which moves vref by at most 7.3 uV
* over 0 to 70 degC at ff_hot, and with it newton falls to gmin stepping at ff_hot

* node guesses from the settled state of the same die at the first point (code 0, 0 degC):
* newton from a guess a few millivolts off can fail and fall to gmin stepping
{nodeset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the trim works on steps of tens of microvolts, below the default tolerance; single points at
* ss_cold need more than the default 200 newton iterations, and gmin stepping after a failed
* point lands in other states
option reltol=1e-5 vntol=1e-8 itl1=500 itl2=1000
* temperature inside, code outside: steps of 1 degC keep each point a short newton run from the last
dc temp 0 70 1 vstep 0 {last_index} 1
let idd = -i(vdd)
let offset = v(nb) - v(na)
wrdata sweep.dat v(vtemp) v(vcode) v(vref) idd offset
.endc
.end
