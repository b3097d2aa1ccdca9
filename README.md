Trenva
======

Trenva is a sub-microwatt CMOS voltage reference, a hard macro on SKY130 for the always-on
sensor channel of an implantable chip. It is a subthreshold threshold-voltage reference: a
β-multiplier whose resistor is a deep-triode nfet sets a current I_P, and a translinear loop of
subthreshold nfets adds a proportional term to the gate-source voltage of the diode M4, so that

    VREF = VGS4 + η·VT·ln(I6·I7·K3·K5 / (I3·I5·K6·K7))

sits near the threshold voltage extrapolated to 0 K, about 0.72 V. M3 and M5 carry I_P, M6
3 I_P and M7 2 I_P. A five-transistor OTA holds
the β-multiplier's drains equal, a start-up branch injects current until the core conducts, and
a 5-bit code on pins sets K6 and K7 and so the temperature slope. The trim procedure that the
tester runs is the Python package `trenva_trim`.

Block diagram
-------------

```
                   vdd
                    |
     +--------------+-----+   pg    +-------------------+
     | bmult              +-------->| bias              |
     | M1 M2 MR1          |         | M3 M4 M5 M6 M7    +---> vref (10 pF)
     | MP1 MP2 MS MPD     |<--------+ PMOS sources      |
     +---+------------^---+  vrc    | NMOS tails        |
      na | nb     ctl |             +---------+---------+
         v            |                       | g6 s1 s2
     +--------+       |             +---------+---------+
     | ota    +------>+             | trim              |<-- trim0..trim4
     +--------+       |             | M6, M7 segments   |
     +--------+       |             +-------------------+
     | startup+------>+  (senses the MR1 gate line vrc)
     +--------+
                   vss
```

| Block | File | Job |
|---|---|---|
| bmult | cells/bmult.spice | β-multiplier with MR1 on the gate line vrc, PMOS mirror, level shift MS/MPD to pg, bound MB of two M4 units under MS |
| bias | cells/bias.spice | translinear stage, vref at gate and drain of M7, unloaded copy vrc of the M7 branch, cascodes M3C and M5C on vc |
| trim | cells/trim.spice | 31 unit segments each of M6 and M7 in binary groups, gate-switched, with inverters from the pins |
| ota | cells/ota.spice | PMOS pair with its well at its source, NMOS mirror, tail from pg, Miller MIM with a nulling stack on gn |
| startup | cells/startup.spice | latched pull-up that a copy of I_P switches off once the core holds, followers from vdd into ctl, vref and g4, sensor on vrc over a guard on g4, dead-core detector that arms the latch again, catch-up of vref to within nVT·ln 2 of vrc, an MR1 unit that ties nb to na while the injector works, 1 pF MIM that holds the latch across a supply dip |
| core | cells/core.spice | bmult, bias and trim, the drawn part |
| wires | cells/wires.spice | estimated wire loads of the nets between the blocks |
| trenva | cells/trenva.spice | core, ota, startup and the wire loads |

The netlists are written by hand. A parallel array of units (one side of a pair, a tail, a trim
group) is one instance of the kit's device with `m=N mult=N`, so that the kit's mismatch gives
it the spread of N units; series stacks are one line a device.

Ports
-----

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.5 to 1.95 V | single supply |
| vss | ground | 0 V | |
| vref | output | about 0.7 V | reference, up to 10 pF and a MOS gate |
| trim0 to trim4 | input | CMOS to vdd, static | trim code, trim4 is the MSB, mid code is 16 |

The SPICE port order of `trenva` is `vdd vss vref trim0 trim1 trim2 trim3 trim4`.

Layout of the core
------------------

The core (bmult, bias and trim) is drawn by layout/core.py, a klayout.db script with its own
unit devices (`make gds` writes build/gds/core.gds, which is never committed). Every unit of the
schematic is its own device, in rows joined by straight straps: metal 1 along the rows,
metal 2 over the array columns, metal 1 buses in the channels between the blocks. The script
checks its drawn devices (kind, size and nets) against cells/core.spice before it writes the
GDS.

| Group | Units | Arrangement |
|---|---|---|
| M1 with M2 | 1 + 8 of 1.5/6 µm | 3 × 3 common centroid, M1 in the middle, a ring of dummies, MS beside it |
| s1 array | M3 239, M6 base 36, M6 segments 31 | 17 rows, the M6 groups point-symmetric about the array centre, shared sources |
| s2 array | M5 247, M7 base 36, M7 segments 31, M7C 28 | 19 rows on the same column grid and centre line |
| cascodes | M3C, M5C | a column at the drain ends of the arrays |
| 0.5/15 row | MR1 8, M4 2, T1 4, T2 4, MB 2 | one row, one orientation, interleaved with all centroids at the centre, dummies at the ends |
| PMOS sources | MP1, MP2, MPD, P4, P6, P7, P7C | one n-well row, MP1 and MP2 adjacent in the middle, dummies at the ends |
| trim logic | 5 × (2 inverters, 4 switches) | one row above the arrays |

Bit 0 of each segment array is a single unit, 3.49 µm off the array centre; every other
group has its centroid within 0.01 µm of it (printed by layout/core.py). The layout is
156.1 × 135.5 µm (21,157 µm²), DRC-clean in the kit's KLayout deck and in Magic's full rules,
and LVS-matched to cells/core.spice, all in the run of `signoff run signoff/core.toml` that
`.ci/run` made in a fresh clone of 177d0fd (Magic and Netgen). The capacitance-only extraction
holds 823 MOS (731 units and 92 dummies) and about 4.9 pF of wiring. doc/core_layout.png is a picture of it, written by layout/plot.py.

![core layout](doc/core_layout.png)

Results
-------

Figures from the whole sign-off run that `.ci/run` made in a fresh clone of 177d0fd (`signoff
run` on signoff/trenva.toml), with the SKY130 models, 10 pF on vref and the trim pins driven
through 10 kOhm. Every figure comes from the core extracted from its layout
(capacitance only), with the OTA and the start-up branch as schematics. The corners are tt
(1.8 V, 27 °C), ss_cold (1.5 V, 0 °C) and ff_hot (1.95 V, 70 °C); the 30 mismatch samples are
at tt, each unit of the drawn core with its own draw.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VREF, code 16 | 550 to 900 mV at tt, 450 to 1000 mV | 725.0 mV | 743.2 mV | 705.0 mV | supply |
| Supply current, code 0 | at most 250 nA at tt | 173.6 nA | 144.9 nA | 209.9 nA | supply |
| Trimmed TC, box 0 to 70 °C | at most 100 ppm/°C (50 at tt, stretch) | 4.79 | 3.71 | 7.14 | trim |
| Procedure's code, best code | | 12, 12 | 15, 15 | 9, 9 | trim |
| Step at the zero-slope code | | 7.99 ppm/°C | 7.59 ppm/°C | 8.37 ppm/°C | trim |
| Slope at codes 16, 0 and 31 | | −32.5, +102.8, −136.9 | −9.1, +123.8, −111.7 | −54.4, +83.8, −161.0 | trim |
| VREF before and after trim | | 724.9, 732.6 mV | 742.8, 744.6 mV | 706.4, 720.2 mV | trim |
| Residual at the best code | at most 0.5 LSB | 0.200 | 0.230 | 0.245 | trim |
| Trimmed TC, worst of 30 samples | at most 150 ppm/°C | 23.18 (sample 29) | | | trim |
| Residual, worst of 30 samples | at most 0.5 LSB | 0.495 (sample 25) | | | trim |
| Line sensitivity, 1.5 to 1.95 V | at most 1 %/V | 0.038 | 0.035 | 0.044 | line |
| PSRR at 100 Hz | at least 30 dB | 66.2 dB | 64.1 dB | 64.8 dB | psrr |
| Start-up to 1 %, 0 / 70 °C | at most 5000 µs | 802 / 911 | 1678 / 1482 | 564 / 724 | startup |
| Start-up to 1 % from 1.5 V, 0 / 70 °C | at most 2500 µs (own row) | 760 / 870 | 1628 / 1432 | 525 / 686 | startup |
| Start-up to 1 % from 1.5 V, worst of codes 0, 16, 30, 31 | at most 2500 µs (own row) | 936 (code 31, 70 °C) | 1738 (code 31, 0 °C) | 734 (code 31, 70 °C) | startup |
| VREF at the end of the power-up against the regulated point, codes 0, 16, 30, 31 | within ±1 % (own row) | −0.0005 to +0.0051 % | −0.0021 to +0.0007 % | −0.0034 to +0.0016 % | startup |
| Overshoot at start-up, worst of codes 0, 16, 30, 31 | at most 10 % (own row) | 0.16 % | 0.33 % | 0.09 % | startup |
| Start-up branch after release, worst of codes 0, 16, 30, 31 | at most 2 nA (own row) | 0.075 nA | 0.064 nA | 0.558 nA | startup |
| Peak VREF after a 1 ms dip to 0.7, 0.9 or 1.1 V, worst of 0 and 70 °C | at most 10 % (own row) | 23.5 % (1.1 V, 0 °C) | 31.6 % (1.1 V, 0 °C) | 24.4 % (0.7 V, 70 °C) | dip |
| Settling after that dip, from the return through 1.5 V | at most 2500 µs (own row) | 648 µs | not settled at 2560 µs (0.9 V, 0 °C) | 472 µs | dip |
| Loop phase margin, worst of codes 0, 16, 31 | at least 45° | 84.1° | 83.3° | 86.2° | loop |
| Model against transistors, procedure's code, 0 to 70 °C | at most 1000 µV | 156 µV | 125 µV | 125 µV | model |
| Model dies within 100 ppm/°C after trim, of 200 | at least 95 % (stretch) | 100 % | 100 % | 100 % | yield |

The supply current at ss_cold and ff_hot is printed for information; the specification bounds
it at tt only. VREF before and after trim is the die at 27 °C at code 16 and at the
procedure's code. Over the 30 samples VREF at code 16 spreads from 689.8 to 777.8 mV and after
trim from 709.3 to 790.3 mV, the slope at code 16 from −69.1 to −24.4 ppm/°C, and the trimmed
TC has a mean of 9.18 ppm/°C. The two units of the bound under MS take their own mismatch
draws, so each sample is another die than in the runs before it. The worst sample, 23.18 ppm/°C,
is above the project's aim of 12 ppm/°C; the specification's limit is 150. The start-up rows
marked "own row" are the project's own, in signoff/trenva.toml beside the locked limits; they
run at codes 0, 16, 30 and 31, and every start-up point released once. The bound under MS slows
the start-up at ss_cold (1628 µs at 0 °C from the supply at 1.5 V at code 16), because it
holds MS to twice the current of one M4 unit while g4 is still low. The top codes
settle last at each corner (1738 µs at ss_cold, code 31, 0 °C), because vrc lies lowest there
and the sensor on vrc lets go of the injector later. Every code from 0 to 31 ends within 0.02 % of the regulated point at every corner
and both temperature ends on the schematic (`signoff sim signoff/trenva.toml startup
--schematic --at code=0,1,...,31`, 192 runs).

The trim bench changes the code as a tester does, by pin edges in a transient of the die, and
reads each value from a DC point at a fixed code started at the end of the hold, so no point
comes from a state that the solver leaves behind. It prints the largest difference between
those points and a settled transient of the procedure's code and of the best code at 0 and
70 °C (transient_check_uv, at most 10 µV; 0.04 to 0.12 µV at the corners and at most 0.37 µV
in the samples). In each sample it measures the codes within three of the procedure's code and
codes 0 and 31, and widens that window only where the zero of the slope falls outside it; no
sample needed a widening. The mismatch-free die of the trim, model and yield benches, and the
line, psrr, loop and dip benches, start from an operating point found by Newton from node sets,
with gmin and source stepping turned off, and check its current and the OTA's inputs; the
supply and startup benches power the macro up from 0 V. The startup bench compares the end of
its power-up with the regulated operating point at the same code, found the same way, and where
the fixed node sets fail it tries the node values at the end of the power-up, then the same
with 1e13 Ω from every node to ground (design failures).

The model and yield rows come from the same run. The model is fitted at each corner to the
bench's own runs and compared with the transistors at the procedure's code, a code that the
fit leaves out (Verilog-A model, below).

The last line of that run is `SIGNOFF OPEN trenva`: 16 of the 18 gating rows are met and
both planted faults are caught, while the two dip rows, the project's own, miss and stand in
signoff/pending with their best figures and reasons; only SIGNOFF PASS is signed off. The drawn
core's own configuration ends `SIGNOFF PASS core`. CI prints signoff/pending at the end of every
run. The psrr, loop, line, dip and startup benches find their operating points by a plain `op`
with node sets and with gmin and source stepping turned off, and their logs in that run hold no
stepping and no transient fallback. That run took 18 min 16 s on 8 cores alone on the machine (122.4 min of user and
14.8 min of system CPU); its spec group of signoff/trenva.toml took 1007 s.

Trim procedure
--------------

The tester measures VREF at 27 and 70 °C at code 16 and runs

    trenva-trim solve --v27 V27 --v70 V70

with the two readings in volts, which prints the code. This two-temperature procedure is the
product's trim. With no `--coefficients` the command uses the trim data shipped in the package,
src/trenva_trim/coefficients.json: the coefficients of tt (g·η, u and the offset between the
27 to 70 °C slope and the 0 to 70 °C slope), fitted by `trenva-trim fit` to the mismatch-free
code sweep of the trim bench at tt. The same coefficients serve every die, since a tester
cannot know a die's corner. The file is generated by `make coefficients` (trim bench at tt,
ss_cold and ff_hot without mismatch samples, then `trenva-trim fit` and `trenva-trim ship`) and
says so in its `generated_by` key; it is not edited by hand.

Two cheaper modes come with it and gate nothing:

- `trenva-trim default` prints the untrimmed default code, the procedure's code at tt (12),
  for parts that are not trimmed.
- `trenva-trim solve --v27 V27 --one-temperature` takes the reading at 27 °C alone and
  estimates the slope at code 16 from the level, by a line fitted over the mismatch-free dies of
  tt, ss_cold and ff_hot.

The trim bench prints, for its corner and for each mismatch sample, the code and box TC that
the shipped coefficients give (shipped_code, shipped_tc_ppm), the default code's box TC
(default_tc_ppm) and the one-temperature code and box TC (onetemp_code, onetemp_tc_ppm), beside
the code of its own fit. In the extracted run of 177d0fd and the crossings record:

| Mode | tt | ss_cold | ff_hot | sf, 1.5 V | fs, 1.5 V | 30 samples at tt, worst (mean) |
|---|---|---|---|---|---|---|
| two-temperature, shipped coefficients | 4.79 | 3.71 | 7.14 | 7.83 | 5.04 | 23.18 (9.18) |
| default code 12 | 4.79 | 21.30 | 22.77 | 5.02 | 5.04 | 40.64 (9.68) |
| one-temperature | 4.79 | 3.71 | 7.14 | 48.23 | 45.33 | 96.15 (18.96) |

The figures are box TCs in ppm/°C from 0 to 70 °C. The shipped coefficients give the same code
as each corner's own fit at all five points and in every sample. The level of a die says
little about its slope once the two transistor types move apart or mismatch enters, so the
one-temperature mode is far off at sf, fs and in sample 29; the tester should run the
two-temperature procedure.

| Exit status | Meaning |
|---|---|
| 0 | the code is printed and the residual slope that the law predicts from the two readings is within half a step |
| 2 | bad input: a missing, non-numeric or out-of-range voltage, or coefficients that do not fit the law |
| 3 | reject: the code is printed, and the reason is written on standard error |

A reject means that the die's slope lies beyond the reach of code 0 or code 31, so the chosen
code leaves a predicted residual slope of more than half a step. The step is the one from that
code to its neighbour across the zero of the slope, or towards zero where the slope keeps its
sign. For example, readings of 0.70 and 0.75 V with the test coefficients of
tests/cases/coeffs_tt.json give code 31 with 1,490 ppm/°C left, and exit with status 3
(pytest `test_solve_rejects_die_outside_the_range`).

Verilog-A model
---------------

veriloga/trenva.va is a behavioural model of the macro with the same ports in the same order.
`make model` compiles it with OpenVAF into build/trenva.osdi, which ngspice loads with
`pre_osdi build/trenva.osdi` in its control section. The output is

    VREF = V16(T) − ln(K(c)/K(16))·(a + b·T) + s_line·(VDD − 1.8 V)
    V16(T) = v27 + s16·(T − 27 °C) + c16·(T − 27 °C)²,   K(c)/K(16) = ((1 + c·u)/(1 + 16·u))²

with T in kelvin in the code term. Each trim pin is read against vdd/2 with a smooth edge
20 mV wide, so the code is continuous for Newton. VREF is a source behind the output
resistance rout, and the model draws idd27·exp(idd_tc·(T − 27 °C) − idd_code·ln(K(c)/K(16)))
from vdd. The model holds over 0 to 70 °C and 1.5 to 1.95 V. It has no start-up behaviour,
no noise and no mismatch.

The parameters are fitted at each corner by the model bench, which writes the model card
trenva_model.spice into its run folder. The bench fits on its own runs of the whole circuit
(extracted core): the 11 fit codes and code 16 at 0, 27 and 70 °C, one transient with the
supply held at 1.5 and 1.95 V for s_line, a 200 pA load step for rout, and the start-up
branch alone for its share of the supply current. It trims the die by the procedure, leaves
the procedure's code out of the fit, and compares the model with the transistors at that code
from 0 to 70 °C in 1 °C steps. The figures below come from the model bench of the extracted
run of 177d0fd.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| v27 (at 1.8 V) | 724.9 mV | 742.9 mV | 706.4 mV |
| s16 | −26.5 µV/K | −8.9 µV/K | −41.8 µV/K |
| c16 | 169 nV/K² | 123 nV/K² | 204 nV/K² |
| a | 6.32 mV | 5.78 mV | 6.80 mV |
| b | 150.6 µV/K | 153.9 µV/K | 148.4 µV/K |
| u | 0.0252 | 0.0250 | 0.0253 |
| s_line | 0.264 mV/V | 0.271 mV/V | 0.258 mV/V |
| rout | 9.2 MΩ | 10.2 MΩ | 8.3 MΩ |
| procedure's code | 12 | 15 | 9 |
| largest error, 0 to 70 °C | 156 µV at 56 °C | 125 µV at 56 °C | 125 µV at 57 °C |

The yield bench makes ten seeded dies of its own at its corner on transistors (seeds 501 to
510), fits each die's own law, draws 200 model dies from the mean and covariance of those
laws with a fixed seed, and trims each by the procedure with the corner's mismatch-free
coefficients from its model readings at code 16. It prints the share of model dies within
100 ppm/°C by the box method, every die's law and the spread drawn from. In the extracted run
of 177d0fd all 200 model dies trim within 100 ppm/°C at the three corners, the worst at 21.6,
25.5 and 23.0 ppm/°C (tt, ss_cold, ff_hot). The model dies carry the spread of each die's law
but not the error of single trim segments, which shows in each die's fit rms (50 to 204 µV).

The model and yield benches write the decks of their Verilog-A instances (one to 200, each with
its fitted card) at run time from benches/model_vref.sp; these decks are not committed, and no
circuit netlist is written by a script.

Use
---

Two commands, each of which makes its own set-up (the Python environment in build/venv, the
core's GDS and the compiled model) on a machine with ngspice, OpenVAF, Magic, Netgen, KLayout
with the klayout module in $PYTHON_EXE, the SKY130 kit under $PDK_ROOT and `signoff`:

    make typical    # the reference at typical: VREF, supply current, trimmed TC
    make test       # the tests, as CI runs them

`make typical` runs the supply bench and the trim bench on the typical die without the mismatch
samples; in a fresh clone of 2d51e48 it took 8 min 12 s, with
six simulations of a record running beside it on the 8 cores. `make test` runs pytest beside
`signoff run` on signoff/trenva.toml and signoff/core.toml, then prints their logs and the
pending list.

Records that take too long for CI are make targets, each written by a committed script from
its own `signoff sim` runs on the same netlists as CI:

    make crossings          # doc/crossings.rst
    make startup-mismatch   # doc/startup_mismatch.rst
    make startup-supply     # doc/startup_supply.rst
    make coefficients       # src/trenva_trim/coefficients.json
    make datasheet          # doc/datasheet/ and its figures; needs a whole make signoff first

They take `JOBS=N` for the simulations to run at once (2 by default). The crossings run each
block's shortest bench (supply, line and psrr, startup) at ff with 1.5 V and 70 °C, at sf and
fs at 1.5 V and 0 and 70 °C, and with the passives against the transistors (ss with passives
low, ff with passives high), and the trim bench at sf and fs at 1.5 V. In the committed
records, made on the extracted core with the OTA and the start-up branch as schematics as in
CI, every row is met at every crossing: the start-up settles within 1640 µs at mid code, and
at codes 0, 16, 30 and 31 within 1696 µs of the supply at 1.5 V (ss with the passives low,
code 31, 0 °C) with one release, at most 0.33 % overshoot and at most 0.558 nA in the branch,
and ends within −0.0035 to +0.0029 % of the regulated point at the same code; the trim bench
gives 7.83 and 5.04 ppm/°C at sf and fs. The start-up record runs the startup bench on the 30 mismatch samples at tt, at 0 and
70 °C, at codes 16 and 31. Every one of the 120 runs settles within 1164 µs of the supply at
1.5 V (1205 µs from the start of the ramp) with one release, at most 0.30 % overshoot and at
most 0.082 nA in the branch, and VREF ends within −0.083 to +0.027 % of the regulated point
at the same code.

The supply record repeats the start-up with ramps of 1 µs and 5 ms and after brown-outs of
1 ms to 0, 0.3 and 0.45 V from a power-up, and dips the supply from the regulated operating
point to 0, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3 and 1.4 V for 100 µs, 300 µs and 1 ms, at the three
corners at 0 and 70 °C (dip bench, 20 µs edges). In the committed record every ramp and
brown-out run settles within 1633 µs of the supply reaching 1.5 V with one release and at most
0.20 % overshoot, and the branch then draws at most 0.392 nA. Of the 144 dips, 11 send VREF more than 10 % above its regulated value,
the worst 31.6 % after 1 ms at 1.1 V at ss_cold and 0 °C, and all of them are dips to 0.7 to
1.1 V. One dip, 1 ms to 0.9 V at ss_cold and 0 °C, leaves the core at a few nanoamperes, below
the dead-core detector, so that VREF is not back within 1 % 2.56 ms after the return. Every
other dip settles within 2397 µs of the return through 1.5 V.

A dip that the core survives lets the OTA drive ctl to its top, and on the return MS pulled pg
far down, so that every PMOS source ran to many times I_P. Two M4 units on g4 in series under
MS (MB) now bound the current of MS to twice that of one M4 unit at the present g4, and draw
nothing of their own. The bound rises with g4 as the core recovers, so it lowers the peak of
the recorded case (0.7 V for 300 µs at tt and 70 °C) from 66 % to 10.8 % but does not hold
every dip within 10 %, and the dip rows of signoff/trenva.toml stand in signoff/pending with
the bounds tried (design failures).

The sign-off tool `signoff` is needed by the project and is not part of it. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that
failed stands in signoff/pending.

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project, and each must move
a checked item past its limit.

| Fault | Patch | Caught by |
|---|---|---|
| one M2 unit of the M1/M2 block strapped to the na track | tests/faults/layout_strap.patch | lvs of signoff/core.toml (62 nfets in the layout against 61 in the schematic) |
| cascode gate line vc of the core on vdd instead of gn | tests/faults/cascode_gate_on_vdd.patch | line_sensitivity at every corner, 1.92 to 2.08 %/V on the extracted core |
| the input inverters of trim bits 1 and 2 on each other's pins, in the schematic and the drawing | tests/faults/trim_bits_exchanged.patch, GDS remade by `make gds` | model_agreement at tt, 5,147 µV on the extracted core |

The figures come from the faults check of the clean-clone run of `.ci/run` at 177d0fd. With
the finer trim, bits 1 and 2 are two and four units against a base of 36, so the exchanged
bits move the model less than before: under the fault the model is 590 µV off at ss_cold and
209 µV off at ff_hot, within the limit, and tt alone catches it.

Documents
---------

- doc/design_review.rst: the findings of the design reviews, each with the run or test that
  covers it.
- doc/failures.rst: design failures met in simulation, with cause and fix.
- doc/datasheet.rst: the datasheet of the macro, with its curves in doc/datasheet/.
- doc/crossings.rst, doc/startup_mismatch.rst and doc/startup_supply.rst: the records made
  outside CI, each written by records/record.py from its make target's runs.
