* model: the start-up branch alone, held at the regulated levels of ctl, vrc, g4, pg, vref, na
* and nb
* a template: benches/model_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {root}/cells/startup.spice

Vdd vdd 0 {{vdd}}
Vctl ctl 0 0
Vvrc vrc 0 0
Vg4 g4 0 0
Vpg pg 0 0
Vvref vref 0 0
Vna na 0 0
Vnb nb 0 0
Xstartup vdd 0 ctl vrc g4 pg vref na nb startup

* the branch's latches in their released state
.nodeset v(xstartup.sense)=0 v(xstartup.released)={{vdd}} v(xstartup.catching)=0
.nodeset v(xstartup.caught)={{vdd}}
* common of the catch-up comparator: see the psrr bench
.nodeset v(xstartup.common)=0.5

.control
set num_threads=1
{commands}
.endc
.end
