* trim power-up: the die from a 50 us supply ramp, at the first point of a trim sweep
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice

.param first={code} step=1
.include {root}/benches/trim_top.spice

.control
set num_threads=1
set filetype=ascii
option temp={temp}
* steps of at most 2 us: with 20 us the start-up transient at ss_cold ends in an 11 uA state
tran 10u 6m 5.98m 2u
write powerup.raw
.endc
.end
