* trim walk: the die carried from code to code by its trim pins, the way a tester drives them
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/wires.spice
.include {root}/benches/trim_top.spice

Vdd vdd 0 {{vdd}}
Vcode0 code0 0 pwl {pins0}
Vcode1 code1 0 pwl {pins1}
Vcode2 code2 0 pwl {pins2}
Vcode3 code3 0 pwl {pins3}
Vcode4 code4 0 pwl {pins4}

{initial}

.control
set num_threads=1
set filetype=ascii
option temp={temp}
{saves}
* default tolerances: no value is read from the walk itself, only the state at the end of
* each hold, from which trim_point.sp starts newton
tran {hold} {stop} 0 {tmax}
rusage tranpoints
linearize
write walk.raw
.endc
.end
