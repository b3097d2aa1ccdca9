* loop: ota loop gain broken at ctl by tian's method, worst of codes 0, 16 and 31
.include cells/trenva.spice

Vdd vdd 0 {vdd}
Xcore vdd 0 pg ctl na nb vref vrc gn g4 trim0 trim1 trim2 trim3 trim4 core
Xota vdd 0 pg na nb ctlo gn ota
Xstartup vdd 0 ctl vrc g4 pg vref na nb startup
Cload vref 0 10p

* tian probe between the ota output and the rest of ctl
Vprobe ctlo ctl dc 0 ac 0
Iprobe 0 ctl dc 0 ac 0

Xwires 0 pg ctl na nb vrc vref gn wires

* trim pins through a source resistance
Ecode0 code0 0 vdd 0 0
Ecode1 code1 0 vdd 0 0
Ecode2 code2 0 vdd 0 0
Ecode3 code3 0 vdd 0 0
Ecode4 code4 0 vdd 0 0
Rtrim0 code0 trim0 10k
Rtrim1 code1 trim1 10k
Rtrim2 code2 trim2 10k
Rtrim3 code3 trim3 10k
Rtrim4 code4 trim4 10k

* guesses of the regulated state for a plain operating point at each code. Every node of the
* start-up branch has a dc path, so the zero-current state is no solution; the guesses on the
* branch's latches pick their released state.
.nodeset v(pg)={vdd - 0.93} v(ctl)=0.48 v(ctlo)=0.48 v(na)=0.48 v(nb)=0.48 v(gn)=1.2
.nodeset v(vref)=0.75 v(vrc)=0.75 v(g4)=0.56 v(xcore.g6)=0.68 v(xcore.s1)=0.26 v(xcore.s2)=0.34
.nodeset v(xota.cs)=1.2 v(xota.cx)=0.48 v(xota.d8)=0.51
.nodeset v(xstartup.sense)=0 v(xstartup.released)={vdd} v(xstartup.catching)=0
.nodeset v(xstartup.caught)={vdd}
* common of the catch-up comparator: see the psrr bench
.nodeset v(xstartup.common)=0.5

.control
* newton alone: with no gmin or source stepping a failed point falls to ngspice's transient
* operating point, whose 10 us from zero leave the core off, and the checks below fail
option gminsteps=0 srcsteps=0
save v(vref) i(vdd) v(na) v(nb) v(ctl) i(vprobe)
let worst = 360
foreach code 16 0 31
  let bits = $code
  let k = 0
  while k < 5
    let level = floor(bits / 2^k) % 2
    alter ecode{$&k} gain = level
    let k = k + 1
  end
  op
  let idd = -i(vdd)
  let offset = abs(v(nb) - v(na))
  echo "code $code: vref $&v(vref) V, supply $&idd A, ota input $&offset V"

* the self-biased core has states that carry little current; only the regulated one counts
  if idd < 60n
    echo "the core does not conduct at code $code"
    quit 1
  end
  if offset > 0.02
    echo "the loop is not in regulation at code $code"
    quit 1
  end
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1 10meg
  let v1 = v(ctl)
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1 10meg
  let i2 = i(vprobe)

* with the ota output as a norton source driving the rest of ctl, the two runs give
* 1 + i2 - v1 = 1/(1 + T), whatever the split of admittance on either side
  let t = 1/(1 + i2 - {$first}.v1) - 1
  let mag = db(t)
  let phase = 180/pi*cph(t)
  meas ac fc when mag=0 cross=last
  meas ac pc find phase when mag=0 cross=last
  let pm = 180 + pc - 360*floor((pc + 360)/360)
  echo "code $code: crossover $&fc Hz, margin $&pm deg"
  if pm < worst
    let worst = pm
  end
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
