* estimated wire loads of the nets between the blocks of the macro
.subckt wires vss pg ctl na nb vrc vref gn
Cw_pg pg vss 60f
Cw_ctl ctl vss 20f
Cw_na na vss 20f
Cw_nb nb vss 20f
Cw_vrc vrc vss 30f
Cw_vref vref vss 40f
Cw_gn gn vss 20f
.ends wires
