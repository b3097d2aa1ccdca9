* trim start: the die at mid code from a plain operating point
* a template: the command benches fill the fields in braces and run it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice
.include {root}/cells/wires.spice
.include {root}/benches/trim_top.spice

* the start-up branch is in place so that the zero-current state is no solution. The walk that
* starts from this point leaves it out, as the other trim decks do.
Xstartup vdd 0 ctl vrc g4 pg vref na nb startup

Vdd vdd 0 {{vdd}}
Vcode0 code0 0 {level0}
Vcode1 code1 0 {level1}
Vcode2 code2 0 {level2}
Vcode3 code3 0 {level3}
Vcode4 code4 0 {level4}

* guesses of the regulated state, as in the psrr bench
.nodeset v(pg)={{vdd - 0.93}} v(ctl)=0.48 v(na)=0.48 v(nb)=0.48 v(gn)=1.2
.nodeset v(vref)=0.75 v(vrc)=0.75 v(g4)=0.56 v(xcore.g6)=0.68 v(xcore.s1)=0.26 v(xcore.s2)=0.34
.nodeset v(xota.cs)=1.2 v(xota.cx)=0.48 v(xota.d8)=0.51
.nodeset v(xstartup.sense)=0 v(xstartup.released)={{vdd}} v(xstartup.catching)=0
.nodeset v(xstartup.caught)={{vdd}}
* common of the catch-up comparator: see the psrr bench
.nodeset v(xstartup.common)=0.5

.control
set num_threads=1
set filetype=ascii
* newton alone: a failed point falls to the transient fallback, which leaves the core off and
* fails the bench's current check
option gminsteps=0 srcsteps=0
option temp={temp}
op
write start.raw
.endc
.end
