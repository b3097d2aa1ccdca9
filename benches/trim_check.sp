* trim check: the die left to settle at tight tolerance after its pins have moved it onto a code,
* or after a change of its supply
* a template: the command benches fill the fields in braces and run it in its own folder; the
* curves bench adds the start-up branch as extra elements
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/wires.spice
.include {root}/benches/trim_top.spice
{elements}

Vdd vdd 0 {supply}
Vcode0 code0 0 {level0}
Vcode1 code1 0 {level1}
Vcode2 code2 0 {level2}
Vcode3 code3 0 {level3}
Vcode4 code4 0 {level4}

{initial}

.control
set num_threads=1
set filetype=ascii
* gear: trapezoidal steps of 50 us left the settled vref ringing by 2 uV from point to point
option reltol=1e-6 vntol=1e-9 method=gear
option temp={temp}
save v(vref) v(na) v(nb) i(vdd)
tran {tmax} {stop} 0 {tmax}
rusage tranpoints
write check.raw
.endc
.end
