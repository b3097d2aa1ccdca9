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
| bias | cells/bias.spice | translinear stage, vref at gate and drain of M7, unloaded copy vrc of the M7 branch, gate line gn of the nulling device |
| trim | cells/trim.spice | 31 unit segments each of M6 and M7 in binary groups, gate-switched, with inverters from the pins |
| ota | cells/ota.spice | PMOS pair with its well at its source, NMOS mirror, tail from pg, Miller MIM with a nulling nfet on gn |
| startup | cells/startup.spice | injector on ctl, sensor made of MR1 units on vrc over a guard on the tail line, clamp |
| core | cells/core.spice | bmult, bias and trim, the part to be drawn |
| trenva | cells/trenva.spice | core, ota, startup and the wire loads between them |

The cell files are typed out by `cells/generate.py` (`make cells`); edit the script, not the
netlists.

Ports
-----

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.5 to 1.95 V | single supply |
| vss | ground | 0 V | |
| vref | output | about 0.7 V | reference, up to 10 pF and a MOS gate |
| trim0 to trim4 | input | CMOS to vdd, static | trim code, trim4 is the MSB, mid code is 16 |

The SPICE port order of `trenva` is `vdd vss vref trim0 trim1 trim2 trim3 trim4`.

Results
-------

Figures from the whole sign-off run that `.ci/run` makes (`signoff run signoff/trenva.toml`),
all on the schematic with the SKY130 models, 10 pF on vref and the trim pins driven through
10 kOhm. The corners are tt (1.8 V, 27 °C), ss_cold (1.5 V, 0 °C) and ff_hot (1.95 V, 70 °C).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VREF, code 16 | 550 to 900 mV at tt, 450 to 1000 mV | 712.0 mV | 731.2 mV | 690.4 mV | supply |
| Supply current, code 0 | at most 250 nA at tt | 220.4 nA | 174.9 nA | 269.9 nA | supply |
| Trimmed TC, box 0 to 70 °C | at most 100 ppm/°C | 6.56 | 9.96 | 5.63 | trim |
| Procedure code, best code | | 11, 11 | 12, 12 | 10, 10 | trim |
| VREF before and after trim | | 712.0, 732.5 mV | 730.0, 746.0 mV | 693.5, 718.6 mV | trim |
| Residual at the best code | at most 0.5 LSB | 0.005 | 0.301 | 0.106 | trim |
| Trimmed TC and residual, 30 mismatch samples | 150 ppm/°C, 0.5 LSB | not measured (pending) | | | trim |
| Line sensitivity, 1.5 to 1.95 V | at most 1 %/V | 0.032 | 0.030 | 0.037 | line |
| PSRR at 100 Hz | at least 30 dB | 60.5 dB | 63.2 dB | 59.3 dB | psrr |
| Start-up to 1 %, 0 / 70 °C | at most 5000 µs | 2206 / 2043 | 906 / 3027 | 1836 / 1701 | startup |
| Loop phase margin, worst of codes 0, 16, 31 | at least 45° | 98.4° | 95.1° | 99.1° | loop |
| Model against transistors | at most 1 mV | not built (pending) | | | |

The supply current at ss_cold and ff_hot is printed for information; the specification bounds
it at tt only. The trim bench's VREF before and after trim is the die at 27 °C at code 16 and
at the procedure's code, at the 27 °C point of its temperature sweep.

The last line of that run is `SIGNOFF OPEN trenva (not signed off)`: 9 of the 12 rows are met,
and the three that are not (the two mismatch rows and the model row) stand in signoff/pending
with the parts not built yet, each with its reason and best figure. CI prints the list at
the end of every run.

Trim procedure
--------------

The tester measures VREF at 27 and 70 °C at code 16 and runs

    trenva-trim solve --v27 V27 --v70 V70 --coefficients coefficients.json

with the two readings in volts, which prints the code. The coefficients of a corner (g·η, u and the offset between the
27 to 70 °C slope and the 0 to 70 °C slope) are fitted to a code sweep of the circuit
without mismatch by `trenva-trim fit`, as the trim bench does at every corner. A missing,
non-numeric or out-of-range voltage, or coefficients that do not fit the law, end with a
message and a non-zero exit.

Use
---

Set-up on a fresh machine (ngspice, the SKY130 kit under $PDK_ROOT and `signoff` must be
installed):

    make setup
    make cells

Run the reference at typical and print VREF, supply current and the trimmed TC:

    make typical

Pass the tests, as CI does (pytest, then `signoff run signoff/trenva.toml` and the pending
list):

    make test

The sign-off tool `signoff` is needed by the project and is not part of it. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that
failed stands in signoff/pending.

Documents
---------

- doc/design_review.rst: the findings of the design review of the architecture, each with the
  run or test that covers it.
- doc/failures.rst: design failures met in simulation, with cause and fix.
