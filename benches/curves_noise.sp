* curves noise: output noise and output resistance of the macro at one code, from a held state
* a template: benches/curves.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice
.include {root}/cells/wires.spice
.include {root}/benches/trim_top.spice
Xstartup vdd 0 ctl vrc g4 pg vref na nb startup

Vdd vdd 0 dc {{vdd}} ac 1
Vcode0 code0 0 {level0}
Vcode1 code1 0 {level1}
Vcode2 code2 0 {level2}
Vcode3 code3 0 {level3}
Vcode4 code4 0 {level4}
Iload vref 0 0

{nodeset}

* .noise must not run on klu
.option sparse

.control
set num_threads=1
set filetype=ascii
option reltol=1e-6 vntol=1e-9 itl1=500 itl2=1000
option temp={temp}
op
write op.raw
dc iload 0 {load_max} {load_step}
write load.raw
noise v(vref) vdd dec {noise_points} {noise_start} {noise_stop}
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
