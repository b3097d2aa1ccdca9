* trim sweep: vref of one die over temperature at each code of a range, whole regulated circuit
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice

.param first={first} step={step}
.include {root}/benches/trim_top.spice

* node guesses from the end of a power-up transient of the mismatch-free die at code 0 and
* 0 degC, so that the first point starts from the regulated state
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
