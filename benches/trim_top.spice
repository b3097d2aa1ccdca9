Vdd vdd 0 dc {vdd} pwl 0 0 50u {vdd}
Xcore vdd 0 pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd 0 pg na nb ctl gn ota
Cload vref 0 10p

* wire loads that trenva puts between the blocks
Cw_pg pg 0 60f
Cw_ctl ctl 0 20f
Cw_na na 0 20f
Cw_nb nb 0 20f
Cw_vrc vrc 0 30f
Cw_vref vref 0 40f
Cw_gn gn 0 20f

* trim pins through a source resistance; the sweep index vstep picks the code first + step * index,
* and the bits are decoded from the code level vcode
Vstep vstep 0 0
Bcode vcode 0 V = {first} + {step} * floor(V(vstep) + 0.5)
Btemp vtemp 0 V = temper
Bcode0 code0 0 V = {vdd} * (floor(V(vcode)/1 + 0.01) - 2*floor(V(vcode)/2 + 0.005))
Bcode1 code1 0 V = {vdd} * (floor(V(vcode)/2 + 0.01) - 2*floor(V(vcode)/4 + 0.005))
Bcode2 code2 0 V = {vdd} * (floor(V(vcode)/4 + 0.01) - 2*floor(V(vcode)/8 + 0.005))
Bcode3 code3 0 V = {vdd} * (floor(V(vcode)/8 + 0.01) - 2*floor(V(vcode)/16 + 0.005))
Bcode4 code4 0 V = {vdd} * (floor(V(vcode)/16 + 0.01) - 2*floor(V(vcode)/32 + 0.005))
Rtrim0 code0 trim0 10k
Rtrim1 code1 trim1 10k
Rtrim2 code2 trim2 10k
Rtrim3 code3 trim3 10k
Rtrim4 code4 trim4 10k
