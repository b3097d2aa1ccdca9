Trenva
======

Trenva is a sub-microwatt CMOS voltage reference, a hard macro on SKY130 for the always-on
sensor channel of an implantable chip. It is a subthreshold threshold-voltage reference: a
β-multiplier whose resistor is a deep-triode nfet sets a current I_P, and a translinear loop of
subthreshold nfets adds a proportional term to the gate-source voltage of the diode M4, so that

    VREF = VGS4 + η·VT·ln(2·K3·K5 / (K6·K7))

sits near the threshold voltage extrapolated to 0 K, about 0.71 V. A five-transistor OTA holds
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
| bmult | cells/bmult.spice | β-multiplier with MR1 on the gate line vrc, PMOS mirror, level shift MS/MPD to pg |
| bias | cells/bias.spice | translinear stage, vref at gate and drain of M7, unloaded copy vrc of the M7 branch, cascodes M3C and M5C on vc |
| trim | cells/trim.spice | 31 unit segments each of M6 and M7 in binary groups, gate-switched, with inverters from the pins |
| ota | cells/ota.spice | PMOS pair with its well at its source, NMOS mirror, tail from pg, Miller MIM with a nulling stack on gn |
| startup | cells/startup.spice | latched pull-up that a copy of I_P switches off once the core holds, followers from vdd into ctl, vref and g4, sensor on vrc over a guard on g4, dead-core detector that arms the latch again, catch-up of vref to vrc |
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
| 0.5/15 row | MR1 8, M4 2, T1 4, T2 4 | one row, one orientation, interleaved with all centroids at the centre, dummies at the ends |
| PMOS sources | MP1, MP2, MPD, P4, P6, P7, P7C | one n-well row, MP1 and MP2 adjacent in the middle, dummies at the ends |
| trim logic | 5 × (2 inverters, 4 switches) | one row above the arrays |

Bit 0 of each segment array is a single unit, 3.49 µm off the array centre; every other
group has its centroid within 0.01 µm of it (printed by layout/core.py). The layout is
152.9 × 135.1 µm (20,662 µm²), DRC-clean in the kit's KLayout deck and in Magic's full rules,
and LVS-matched to cells/core.spice, all in the run of `signoff run signoff/core.toml` that
`.ci/run` makes (Magic and Netgen). The capacitance-only extraction holds 821 MOS (729 units and
92 dummies) and about WIRECAP pF of
wiring. doc/core_layout.png is a picture of it, written by layout/plot.py.

![core layout](doc/core_layout.png)

Results
-------

Figures from the whole sign-off run that `.ci/run` made in a fresh clone of 949a702 (`signoff
run` on signoff/trenva.toml), which gave the same figures as the run of 868c2e8. They were taken
with the SKY130 models, 10 pF on vref and the trim pins driven through 10 kOhm. Every figure comes from the core extracted from its layout (capacitance only), with the
OTA and the start-up branch as schematics. The corners are tt (1.8 V, 27 °C), ss_cold (1.5 V,
0 °C) and ff_hot (1.95 V, 70 °C); the 30 mismatch samples are at tt, each unit of the drawn core
with its own draw.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VREF, code 16 | 550 to 900 mV at tt, 450 to 1000 mV | 712.0 mV | 731.2 mV | 690.8 mV | supply |
| Supply current, code 0 | at most 250 nA at tt | 220.4 nA | 174.9 nA | 270.1 nA | supply |
| Trimmed TC, box 0 to 70 °C | at most 100 ppm/°C (50 at tt, stretch) | 11.78 | 4.97 | 10.62 | trim |
| Procedure code, best code | | 11, 12 | 13, 13 | 10, 10 | trim |
| VREF before and after trim | | 712.0, 732.5 mV | 730.0, 741.7 mV | 693.5, 718.6 mV | trim |
| Residual at the best code | at most 0.5 LSB | 0.493 | 0.104 | 0.319 | trim |
| Trimmed TC, worst of 30 samples | at most 150 ppm/°C | 17.62 (sample 21) | | | trim |
| Residual, worst of 30 samples | at most 0.5 LSB | 0.4995 (sample 22) | | | trim |
| Line sensitivity, 1.5 to 1.95 V | at most 1 %/V | 0.032 | 0.030 | 0.037 | line |
| PSRR at 100 Hz | at least 30 dB | 57.4 dB | 58.9 dB | 56.8 dB | psrr |
| Start-up to 1 %, 0 / 70 °C | at most 5000 µs | 2552 / 2376 | 747 / 3680 | 2043 / 1940 | startup |
| Peak VREF at start-up, 0 / 70 °C | | 713.7 / 710.0 mV | 731.2 / 728.7 mV | 695.6 / 690.8 mV | startup |
| Loop phase margin, worst of codes 0, 16, 31 | at least 45° | 97.3° | 94.1° | 97.9° | loop |
| Model against transistors, procedure's code, 0 to 70 °C | at most 1000 µV | 93 µV | 170 µV | 104 µV | model |
| Model dies within 100 ppm/°C after trim, of 200 | at least 95 % (stretch) | 100 % | 100 % | 100 % | yield |

The supply current at ss_cold and ff_hot is printed for information; the specification bounds
it at tt only. VREF before and after trim is the die at 27 °C at code 16 and at the
procedure's code. Over the 30 samples VREF at code 16 spreads from 694.9 to 737.5 mV (σ 11.4 mV)
and after trim from 715.7 to 756.5 mV, and the trim bench's DC points agree with a settled
transient of the same die to 0.34 µV or better.

The trim bench changes the code as a tester does, by pin edges in a transient of the die, and
reads each value from a DC point at a fixed code started at the end of the hold, so no point
comes from a state that the solver leaves behind. It prints the largest difference between
those points and a settled transient of the procedure's code and of the best code at 0 and
70 °C (transient_check_uv, at most 10 µV).

The model and yield rows come from the same run. The model is fitted at each corner to the
bench's own runs and compared with the transistors at the procedure's code, a code that the
fit leaves out (Verilog-A model, below).

The last line of that run is `SIGNOFF PASS trenva`: all 12 rows are met and both planted
faults are caught, and the drawn core's own configuration ends `SIGNOFF PASS core`. The list
signoff/pending is empty. CI prints it at the end of every run. signoff notes that the
operating points of the psrr and loop benches converge only through ngspice's transient
fallback. The likely cause is the middle node of the start-up injector, which floats once the
injector lets go (design failures), and the AC figures of both benches are read at that
operating point.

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
the code of its own fit. MODES_FIGURES

| Exit status | Meaning |
|---|---|
| 0 | the code is printed and the die is trimmed to within half a step |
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
from 0 to 70 °C in 1 °C steps. The figures below come from `signoff sim signoff/trenva.toml
model --corner CORNER`.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| v27 (at 1.8 V) | 711.9 mV | 729.9 mV | 693.3 mV |
| s16 | −57.0 µV/K | −39.6 µV/K | −72.3 µV/K |
| c16 | 225 nV/K² | 183 nV/K² | 256 nV/K² |
| a | 7.00 mV | 6.47 mV | 7.46 mV |
| b | 145.3 µV/K | 147.8 µV/K | 143.4 µV/K |
| u | 0.0902 | 0.0896 | 0.0906 |
| s_line | 0.227 mV/V | 0.233 mV/V | 0.221 mV/V |
| rout | 11.5 MΩ | 12.9 MΩ | 10.5 MΩ |
| procedure's code | 11 | 13 | 10 |
| largest error, 0 to 70 °C | 93 µV at 14 °C | 170 µV at 57 °C | 104 µV at 15 °C |

The yield bench makes ten seeded dies of its own at its corner on transistors (seeds 501 to
510), fits each die's own law, draws 200 model dies from the mean and covariance of those
laws with a fixed seed, and trims each by the procedure with the corner's mismatch-free
coefficients from its model readings at code 16. It prints the share of model dies within
100 ppm/°C by the box method, every die's law and the spread drawn from. With the
`signoff sim` runs at the three corners all 200 model dies trim within 100 ppm/°C, the worst at
23.6, 24.6 and 29.8 ppm/°C. The model dies carry the spread of each die's law but not the
error of single trim segments, which shows in each die's fit rms (112 to 351 µV).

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
samples; in a fresh clone it took TYPICAL_TIME. `make test` runs pytest, then `signoff run`
on signoff/trenva.toml and signoff/core.toml, and prints the pending list.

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
low, ff with passives high), and the trim bench at sf and fs at 1.5 V. RECORDS_FIGURES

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
| cascode gate line vc of the core on vdd instead of gn | tests/faults/cascode_gate_on_vdd.patch | line_sensitivity at every corner, 1.94 to 2.10 %/V on the extracted core |
| the input inverters of trim bits 1 and 2 on each other's pins, in the schematic and the drawing | tests/faults/trim_bits_exchanged.patch, GDS remade by `make gds` | model_agreement at every corner, 9,527 to 10,300 µV |

The figures come from the faults check of the clean-clone run of `.ci/run` at 949a702, on the
extracted core.

Documents
---------

- doc/design_review.rst: the findings of the design reviews, each with the run or test that
  covers it.
- doc/failures.rst: design failures met in simulation, with cause and fix.
- doc/datasheet.rst: the datasheet of the macro, with its curves in doc/datasheet/.
- doc/crossings.rst and doc/startup_mismatch.rst: the records made outside CI.
