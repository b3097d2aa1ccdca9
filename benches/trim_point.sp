* trim point: the die at one code, dc over temperature from the end of its hold in a walk
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/wires.spice
.include {root}/benches/trim_top.spice
{elements}

Vdd vdd 0 {{vdd}}
Vcode0 code0 0 {level0}
Vcode1 code1 0 {level1}
Vcode2 code2 0 {level2}
Vcode3 code3 0 {level3}
Vcode4 code4 0 {level4}

* the whole state at the end of the hold: with the top-level nets alone newton fails at the
* first point and falls to gmin stepping; the source node of m7 has to be given as well
{nodeset}

.control
set num_threads=1
set filetype=ascii
* reltol 1e-5 let a point stop 0.7 uV short of the solution that tighter runs agree on
option reltol=1e-6 vntol=1e-9 itl1=500 itl2=1000
option temp={temp}
{saves}
{sweeps}
.endc
.end
