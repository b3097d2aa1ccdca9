* trenva: subthreshold threshold-voltage reference macro
.include core.spice
.include ota.spice
.include startup.spice
.include wires.spice

.subckt trenva vdd vss vref trim0 trim1 trim2 trim3 trim4
Xcore vdd vss pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd vss pg na nb ctl gn ota
Xstartup vdd vss ctl vrc g4 pg vref na nb startup
Xwires vss pg ctl na nb vrc vref gn wires
.ends trenva
