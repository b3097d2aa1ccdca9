* trim sweep: vref of one die over temperature at each code of a range, whole regulated circuit
* a template: benches/trim_bench.py fills the fields in braces and runs it in its own folder
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/cells/startup.spice

Vdd vdd 0 {{vdd}}
Xcore vdd 0 pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd 0 pg na nb ctl gn ota
Xstartup vdd 0 ctl vrc g4 startup
Cload vref 0 10p

* wire loads that trenva puts between the blocks
Cw_pg pg 0 60f
Cw_ctl ctl 0 20f
Cw_na na 0 20f
Cw_nb nb 0 20f
Cw_vrc vrc 0 30f
Cw_vref vref 0 40f
Cw_gn gn 0 20f

* trim pins through a source resistance; the bits decode the swept code vcode, so that
* each code starts from the solution of the one before
Vcode vcode 0 0
Bcode0 code0 0 V = {{vdd}} * (floor(V(vcode)/1 + 0.01) - 2*floor(V(vcode)/2 + 0.005))
Bcode1 code1 0 V = {{vdd}} * (floor(V(vcode)/2 + 0.01) - 2*floor(V(vcode)/4 + 0.005))
Bcode2 code2 0 V = {{vdd}} * (floor(V(vcode)/4 + 0.01) - 2*floor(V(vcode)/8 + 0.005))
Bcode3 code3 0 V = {{vdd}} * (floor(V(vcode)/8 + 0.01) - 2*floor(V(vcode)/16 + 0.005))
Bcode4 code4 0 V = {{vdd}} * (floor(V(vcode)/16 + 0.01) - 2*floor(V(vcode)/32 + 0.005))
Rtrim0 code0 trim0 10k
Rtrim1 code1 trim1 10k
Rtrim2 code2 trim2 10k
Rtrim3 code3 trim3 10k
Rtrim4 code4 trim4 10k

* start newton near the regulated state; the core has other solutions that carry little current
.nodeset v(pg)={{vdd-0.9}} v(ctl)=0.46 v(na)=0.46 v(nb)=0.46

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the trim works on steps of tens of microvolts over 70 degC, below the default tolerance;
* tighter than this, newton runs out of iterations at single points and falls to gmin
* stepping, which may land in the zero-current state
option reltol=1e-5 vntol=1e-8 abstol=1e-14 itl1=500 itl2=200
* temperature inside, code outside: steps of 1 degC keep each point a short newton run from the last
dc temp 0 70 1 vcode {first} {last} {step}
let idd = -i(vdd)
let offset = v(nb) - v(na)
wrdata sweep.dat v(vcode) v(vref) idd offset
.endc
.end
