* trenva: subthreshold threshold-voltage reference macro
.include core.spice
.include ota.spice
.include startup.spice

.subckt trenva vdd vss vref trim0 trim1 trim2 trim3 trim4
Xcore vdd vss pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd vss pg na nb ctl gn ota
Xstartup vdd vss ctl vrc g4 startup

* estimated wire loads between the blocks
Cw_pg pg vss 60f
Cw_ctl ctl vss 20f
Cw_na na vss 20f
Cw_nb nb vss 20f
Cw_vrc vrc vss 30f
Cw_vref vref vss 40f
Cw_gn gn vss 20f
.ends trenva
