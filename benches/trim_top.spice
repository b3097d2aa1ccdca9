* the die of the trim bench: core, ota and the wire loads between them, 10 pF on vref,
* and the trim pins driven from code0 to code4 through their source resistance
Xcore vdd 0 pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd 0 pg na nb ctl gn ota
Xwires 0 pg ctl na nb vrc vref gn wires
Cload vref 0 10p

Rtrim0 code0 trim0 10k
Rtrim1 code1 trim1 10k
Rtrim2 code2 trim2 10k
Rtrim3 code3 trim3 10k
Rtrim4 code4 trim4 10k
