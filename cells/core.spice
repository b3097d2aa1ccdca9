* drawn core: beta multiplier, translinear stage and trim segments
.include bmult.spice
.include bias.spice
.include trim.spice

.subckt core vdd vss pg ctl na nb vref vrc vc g4 trim0 trim1 trim2 trim3 trim4
Xbmult vdd vss pg ctl na nb vrc g4 bmult
Xbias vdd vss pg g4 g6 s1 s2 vref vrc vc bias
Xtrim vdd vss g6 s1 vref s2 trim0 trim1 trim2 trim3 trim4 trim
.ends core
