* trim power-up: the die from a 50 us supply ramp at mid code, start-up branch included
* a template: benches/curves.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice
.include {root}/cells/wires.spice
.include {root}/benches/trim_top.spice
Xstartup vdd 0 ctl vrc g4 pg vref na nb startup

* the pins ramp with the supply, as pins tied to vdd do, so that the operating point at zero
* supply is the all-zero state: with the pins already at their levels Newton needed 30 to 130
* iterations there, and over 100 fell to gmin stepping
Vdd vdd 0 pwl 0 0 50u {{vdd}}
Vcode0 code0 0 pwl 0 0 50u {level0}
Vcode1 code1 0 pwl 0 0 50u {level1}
Vcode2 code2 0 pwl 0 0 50u {level2}
Vcode3 code3 0 pwl 0 0 50u {level3}
Vcode4 code4 0 pwl 0 0 50u {level4}

.control
set num_threads=1
set filetype=ascii
option temp={temp}
* steps of at most 2 us until the injector has let go: with 20 us a power-up at ss_cold
* once ended in an 11 uA state. The slow charge of vref that follows runs in trim_walk.sp.
* uic starts from the all-zero state itself: with the bound under ms, newton fell to gmin
* stepping there at ss_cold and ff_hot, which voids the run.
tran 2u {stop} {keep} 2u uic
rusage tranpoints
write powerup.raw
.endc
.end
