* trim power-up: the die settled at the first point of a trim sweep, from a 50 us supply ramp
* or from the state of a near die
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice

.param first={code} step=1
.include {root}/benches/trim_top.spice
Xstartup vdd 0 ctl vrc g4 startup
{initial}

.control
set num_threads=1
set filetype=ascii
option temp={temp}
* steps of at most 2 us: with 20 us the start-up transient at ss_cold ends in an 11 uA state
{run}
write powerup.raw
.endc
.end
