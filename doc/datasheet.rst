Trenva voltage reference
========================

Trenva is a sub-microwatt CMOS voltage reference, a hard macro on SKY130 for the always-on
sensor channel of an implantable chip. It is a subthreshold threshold-voltage reference. A
β-multiplier whose resistor is a deep-triode nfet sets a current I_P, and a translinear loop of
subthreshold nfets adds a proportional term to the gate-source voltage of the diode M4, so that

    VREF = VGS4 + η·VT·ln(I6·I7·K3·K5 / (I3·I5·K6·K7))

sits near the nfet threshold voltage extrapolated to 0 K. M3 and M5 carry I_P, M6 carries
3 I_P and M7 2 I_P, so the ratio of the currents is 6. A five-transistor OTA regulates the core
against the supply, a start-up branch pulls the core up until it conducts and then lets go, and
a 5-bit code on pins sets K6 and K7 and so the temperature slope of VREF. The code is chosen on
the tester by the trim procedure, which is the Python package `trenva_trim` with its command
line `trenva-trim`.

Features
--------

- VREF of 725.0 mV at mid code and 732.6 mV after trim (typical, 1.8 V, 27 °C).
- Trimmed temperature coefficient of 4.79 ppm/°C at typical and at most 23.2 ppm/°C over 30
  mismatch samples, box method from 0 to 70 °C.
- Supply current of 149.9 nA at mid code and 173.6 nA at code 0 (typical, 1.8 V, 27 °C), that
  is 0.27 to 0.31 µW.
- Supply from 1.5 to 1.95 V with a line sensitivity of at most 0.044 %/V, and PSRR of 66.2 dB
  at 100 Hz and at least 30.4 dB at any frequency with 10 pF on the output.
- Start-up from 0 V within 1.68 ms at every corner at mid code, or within 1.74 ms of the supply
  reaching 1.5 V at codes 0, 16, 30 and 31, to within 0.006 % of the regulated point at the same
  code, with at most 0.33 % overshoot with 10 pF on vref. Once it has let go, the start-up branch
  draws at most 0.56 nA.
- 5-bit trim of the slope on static pins in steps of about 8 ppm/°C, two tester readings at one
  code, one command to compute the code.
- Only nfet_01v8, pfet_01v8 and cap_mim_m3_1 devices. The drawn core is 21,157 µm².

These figures are taken from the table of electrical characteristics below, which names the
run of each.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 40

   * - Port
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.5 to 1.95 V
     - single supply
   * - vss
     - ground
     - 0 V
     -
   * - vref
     - output
     - about 0.7 V
     - reference, up to 10 pF and a MOS gate, no DC load
   * - trim0 to trim4
     - input
     - CMOS to vdd, static
     - trim code, trim4 is the MSB, mid code is 16

The SPICE port order of `trenva` is `vdd vss vref trim0 trim1 trim2 trim3 trim4`. Every
figure below was taken with the trim pins driven through 10 kΩ.

Block diagram
-------------

::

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
     | startup+------>+  (also lifts vref and g4, senses vrc, g4 and pg)
     +--------+
                   vss

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Block
     - Function
   * - bmult
     - β-multiplier with MR1 on the gate line vrc, PMOS mirror, level shift MS/MPD to pg
   * - bias
     - translinear stage, vref at the gate and drain of M7, unloaded copy vrc of the M7 branch,
       cascodes M3C and M5C
   * - trim
     - 31 segments each of M6 and M7 in binary groups over a base of 36 units, switched at
       their gates, with inverters from the pins
   * - ota
     - PMOS pair, NMOS mirror, tail from pg, Miller MIM with a nulling stack
   * - startup
     - latched pull-up that a copy of I_P switches off once the core holds, 1 pF MIM on
       the latch node, followers from vdd into ctl, vref and g4, sensor on vrc over a
       guard on g4, dead-core detector that arms the latch again, catch-up of vref to within nVT·ln 2 of vrc,
       an MR1 unit from nb to na while the injector works

bmult, bias and trim form the drawn core. The OTA and the start-up branch are schematics and
are not laid out yet, so the area below is that of the core alone.

Operation
---------

When vdd rises, a stack of forty long pfets pulls up the node sense, and followers from vdd
with their gates on sense lift ctl, vref and the tail gate line g4. Once the core conducts, a
sensor of eight units on the MR1 gate line vrc, over a guard on g4, pulls sense down. A quarter
copy of I_P then sets a latch that opens a switch at the foot of the stack. While vref lies
more than nVT·ln 2 (about 21 mV at 0 °C) below vrc, a comparator switches three copies of I_P
into vref. Its vref side has two units against one on vrc, so it lets go below the regulated
vref at every trim code, and the comparator is then switched off. While the injector works, an
MR1 unit with its gate on sense ties nb to na, so that the charge that the Miller capacitor took
while the supply rose does not hold the OTA against the injector. From then on the OTA holds the drains of
the β-multiplier equal, and the branch draws leakage alone. A detector of a dead core (pg near
vdd with g4 near vss) arms the latch again. In the startup bench of the extracted run of
177d0fd, at codes 0, 16, 30 and 31, the branch lets go once at every corner, VREF ends within
0.0051 % of the regulated operating point at the same code and overshoots its final value by at
most 0.33 % with 10 pF on vref, and the branch then draws 0.053 to 0.558 nA.

A 1 pF MIM capacitor from the latch node (released) to vss slows the quarter copy in setting the
latch. It is needed after a supply dip that leaves the core half alive, as a dip to 0.45 V does
at ss_cold and 0 °C. Without it the weak copy of such a core set the latch again before the
pull-up had lifted sense, and the core stayed half alive (Design failures, section Core left
half alive by a dip to 0.45 V). With it the pull-up lifts sense and the core is started again,
which the dips to 0, 0.3 and 0.45 V of Start-up with other supply ramps and after a brown-out
show with one release at every corner. In a normal power-up the capacitor only keeps the pull-up
on a little longer.

Two M4 units with their gates on g4 sit in series under MS (MB). In regulation they carry the
current of MS in triode, about VT·ln 2 deep, and draw no current of their own. During a supply
dip that the core survives, the OTA drives ctl to its top, and on the return MS would pull pg far
down, so that every PMOS source conducts many times I_P. MB holds MS to twice the current of one
M4 unit at the present g4 until ctl has come back. Because g4 itself rises with the current of
the core, this bound limits the peak of VREF without holding it within 10 % at every depth and
length of dip. Of the 144 dips of the supply record (`make startup-supply`, Start-up with other
supply ramps and after a brown-out), to 0 to 1.4 V for 100 µs to 1 ms at the three corners at
0 and 70 °C, 11 send VREF more than 10 % above its regulated value, the worst 31.6 % after 1 ms
at 1.1 V at ss_cold and 0 °C; without the bound a dip of 300 µs to 0.7 V at tt and 70 °C gave
66 %. A dip of 1 ms to 0.9 V at ss_cold and 0 °C leaves the core at a few nanoamperes, below the
dead-core detector, and VREF is not back within 1 % 2.56 ms after the return. Every other dip
settles within 2.44 ms of the supply's return through 1.5 V.

The trim pins must be static. Code c adds c segment units to a base of 36 units in M6 and in
M7, which lowers the slope of VREF over temperature along a logarithmic law, so code 0
gives the most positive slope and code 31 the most negative. In the trim bench of the extracted
run of 177d0fd the typical die has slopes of 102.8 and −136.9 ppm/°C at codes 0 and 31 and
reaches zero slope near code 12, where the step is 7.99 ppm/°C. Mid code 16 leaves a slope of
−32.5 ppm/°C.

The output is the gate and drain of M7, which carries 2 I_P. Its DC output resistance is
8.8 MΩ at tt (curves bench of the characterization run), so a DC load of 0.1 nA moves VREF by
about 0.9 mV. VREF must drive only MOS gates and at most 10 pF. With less capacitance on vref
the power-up overshoots more, and with no capacitor on vref the overshoot is above 10 % at
ff_hot and 70 °C.

Trim procedure
--------------

Every die is trimmed once on the tester by the two-temperature procedure, which is the
product's trim:

1. Set code 16 on trim0 to trim4.
2. Read VREF at 27 °C and at 70 °C.
3. Run the command line with both readings in volts:

   ::

       trenva-trim solve --v27 V27 --v70 V70

   It prints the code. With `--json` it prints the code, the measured slope, the predicted
   residual slope in ppm/°C and in LSB, the neighbouring code of the residual step, and whether
   the die is accepted.
4. Program the printed code on trim0 to trim4.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Exit status
     - Meaning
   * - 0
     - the code is printed and the residual slope that the law predicts from the two readings
       is within half a step
   * - 2
     - bad input: a missing, non-numeric or out-of-range voltage, or coefficients that do not fit
       the law
   * - 3
     - reject: the code is printed, and the reason is written on standard error

The prediction uses the typical law, so under mismatch the procedure's code can differ from
the best code and the die's own residual can exceed half a step.

A reject means that the die's slope lies beyond the reach of code 0 or code 31, so the chosen
code leaves a predicted residual slope of more than half a step. The step is the one from that
code to its neighbour across the zero of the slope, or towards zero where the slope keeps its
sign.

The command uses the trim data shipped in the package, the same for every die: a tester cannot
know a die's corner. They hold the coefficients of tt, that is the gain g·η·k/q of the law, its
unit step u and the mean offset between the 27 to 70 °C slope and the 0 to 70 °C slope, fitted
by `trenva-trim fit` to the mismatch-free code sweep of the trim bench at tt (codes 0, 3, 6 and
so on to 30 at 0, 27 and 70 °C), and the data of the two modes below. `make coefficients`
generates them from runs of the trim bench at tt, ss_cold and ff_hot on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Shipped datum
     - Value
   * - gain
     - 309.5 µV/°C
   * - u
     - 0.02430
   * - offset
     - −4.61 µV/°C
   * - default code
     - 12
   * - one-temperature line: VREF at 27 °C and code 16, slope there
     - 724.7 mV, −22.9 µV/°C

The trim bench at tt in the extracted run of 177d0fd fits the same gain, u and offset to the
precision of the table.

Two cheaper modes come with the package and gate nothing:

- the untrimmed default code (`trenva-trim default`), the procedure's code at tt, for a part
  that is not trimmed;
- the one-temperature procedure (`trenva-trim solve --v27 V27 --one-temperature`), which
  estimates the slope at code 16 from the level at 27 °C by a line fitted over the
  mismatch-free dies of tt, ss_cold and ff_hot.

The box TC from 0 to 70 °C that each mode leaves is given below, with the code in
parentheses. The corners and the 30 mismatch samples at tt come from the trim bench of the
extracted run of 177d0fd. The skewed processes sf and fs at 1.5 V come from the trim bench in
`make crossings` (Corner crossings, section Other printed figures), on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 22

   * - Die
     - Two-temperature procedure (ppm/°C)
     - Default code (ppm/°C)
     - One-temperature procedure (ppm/°C)
   * - tt
     - 4.79 (12)
     - 4.79 (12)
     - 4.79 (12)
   * - ss_cold
     - 3.71 (15)
     - 21.3 (12)
     - 3.71 (15)
   * - ff_hot
     - 7.14 (9)
     - 22.8 (12)
     - 7.14 (9)
   * - sf, 1.5 V
     - 7.83 (11)
     - 5.02 (12)
     - 48.2 (6)
   * - fs, 1.5 V
     - 5.04 (12)
     - 5.04 (12)
     - 45.3 (18)
   * - 30 samples at tt, worst
     - 23.2 (sample 29)
     - 40.6 (sample 29)
     - 96.1 (sample 29)
   * - 30 samples at tt, mean
     - 9.18
     - 9.68
     - 19.0

The tester should run the two-temperature procedure, because the one-temperature procedure
reaches 48.2 ppm/°C at sf and 96.1 ppm/°C in the worst sample, where the two-temperature
procedure leaves at most 7.83 and 23.2 ppm/°C.

Electrical characteristics
--------------------------

Every figure comes from ngspice with the SKY130 models, 10 pF on vref and the trim pins driven
through 10 kΩ. The corners are:

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 14 18

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.5 V
     - 0 °C
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 70 °C
     - low

Typical values are those of tt, and minimum and maximum are taken over the three corners, or
over the 30 mismatch samples at tt where the conditions say so. Each figure names its run:

.. list-table::
   :header-rows: 1
   :widths: 14 40 26

   * - Run
     - What was run
     - Netlist
   * - sign-off
     - the extracted sign-off run of 177d0fd, that is `signoff run` on signoff/trenva.toml and
       signoff/core.toml as `.ci/run` makes it in a clean clone
     - extracted core (capacitance only), OTA and start-up branch as schematics
   * - characterization
     - `make datasheet`, that is `signoff sim records/datasheet.toml` with the benches curves,
       startup_wave and psrr_sweep at the three corners, on the same netlists
     - extracted core, OTA and start-up branch as schematics
   * - layout
     - the sign-off of signoff/core.toml in the same run
     - layout of the core
   * - model bench
     - the model bench of the sign-off run at the three corners
     - Verilog-A model against the extracted core
   * - yield bench
     - the yield bench of the sign-off run at the three corners
     - ten seeded dies on the extracted core, 200 Verilog-A model dies

The Run column names the run and then its bench. The curves bench reads VREF from DC points at
fixed codes, each started from the end of a transient hold that the trim pins reached, as the
trim bench does, on the core and the OTA without the start-up branch. At the procedure's code
these points agree with a settled transient at 0 and 70 °C to 0.172 µV or better. The bench
takes the supply current from held transients of the whole macro, start-up branch included.
VREF in those transients lies 16.1 to 16.9 µV from the DC points over the three corners
(startup_shift_uv), so VREF of the whole macro can differ by that much from the figures that
come from DC points.

.. list-table::
   :header-rows: 1
   :widths: 26 30 10 10 10 9 22

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Supply voltage
     -
     - 1.5
     - 1.8
     - 1.95
     - V
     -
   * - Temperature
     -
     - 0
     - 27
     - 70
     - °C
     -
   * - VREF at mid code
     - code 16, each corner at its own supply and temperature
     - 705.0 (ff_hot)
     - 725.0
     - 743.2 (ss_cold)
     - mV
     - sign-off, supply
   * - VREF at mid code, 27 °C
     - code 16, each corner's process and supply at 27 °C
     - 706.4 (ff_hot)
     - 724.9
     - 742.8 (ss_cold)
     - mV
     - sign-off, trim
   * - VREF after trim, 27 °C
     - procedure's code, each corner's process and supply at 27 °C
     - 720.2 (ff_hot)
     - 732.6
     - 744.6 (ss_cold)
     - mV
     - sign-off, trim
   * - VREF at mid code, mismatch spread
     - code 16, tt, 27 °C, 30 samples (typ is the mean, σ 18.3 mV)
     - 689.8
     - 725.2
     - 777.8
     - mV
     - sign-off, trim
   * - VREF after trim, mismatch spread
     - procedure's code, tt, 27 °C, 30 samples (typ is the mean, σ 17.6 mV)
     - 709.3
     - 734.9
     - 790.3
     - mV
     - sign-off, trim
   * - TC before trim
     - code 16, box method over 0 to 70 °C in 1 °C steps, each corner's process and supply
     - 9.14 (ss_cold)
     - 32.5
     - 54.4 (ff_hot)
     - ppm/°C
     - characterization, curves
   * - Slope at mid code, mismatch spread
     - code 16, from 0 to 70 °C, tt, 30 samples (typ is the mean, σ 9.4 ppm/°C)
     - −69.1
     - −37.8
     - −24.4
     - ppm/°C
     - sign-off, trim
   * - TC after trim
     - procedure's code, box method over 0 to 70 °C in 1 °C steps, each corner's process and
       supply
     - 3.71 (ss_cold)
     - 4.79
     - 7.14 (ff_hot)
     - ppm/°C
     - sign-off, trim
   * - TC after trim, mismatch spread
     - as above, tt, 30 samples (typ is the mean, σ 4.58 ppm/°C)
     - 4.09
     - 9.18
     - 23.2
     - ppm/°C
     - sign-off, trim
   * - Procedure's code
     - shipped coefficients, the three corners, then the 30 samples at tt
     - 9, 7
     - 12
     - 15, 13
     -
     - sign-off, trim
   * - Trim step at the zero-slope code
     - slope between the best code and its neighbour across zero, the three corners, then the
       30 samples at tt
     - 7.59 (ss_cold), 7.60
     - 7.99
     - 8.37 (ff_hot), 9.32
     - ppm/°C
     - sign-off, trim
   * - Residual slope at the best code
     - the three corners, then the worst of the 30 samples
     - 0.200 (tt)
     - 0.200
     - 0.245 (ff_hot), 0.495
     - LSB
     - sign-off, trim
   * - Supply current
     - code 0 (the highest), each corner at its own supply and temperature
     - 144.9 (ss_cold)
     - 173.6
     - 209.9 (ff_hot)
     - nA
     - sign-off, supply
   * - Supply current at mid code
     - code 16, each corner's process and supply at 27 °C
     - 134.5 (ss_cold)
     - 149.9
     - 165.1 (ff_hot)
     - nA
     - characterization, curves
   * - Supply current, whole range
     - code 0, each process over 0 to 70 °C at its corner's supply and over 1.5 to 1.95 V at
       27 °C
     -
     -
     - 209.9 (ff, 1.95 V, 70 °C)
     - nA
     - characterization, curves
   * - Line sensitivity
     - code 16, 1.5 to 1.95 V, each corner's process and temperature
     - 0.035 (ss_cold)
     - 0.038
     - 0.044 (ff_hot)
     - %/V
     - sign-off, line
   * - PSRR at 100 Hz
     - code 16, 10 pF, each corner
     - 64.1 (ss_cold)
     - 66.2
     - 66.2 (tt)
     - dB
     - sign-off, psrr
   * - PSRR at 1 kHz
     - code 16, 10 pF, each corner
     - 45.9 (ff_hot)
     - 48.0
     - 48.0 (tt)
     - dB
     - characterization, psrr_sweep
   * - PSRR at 10 kHz
     - code 16, 10 pF, each corner
     - 31.4 (ss_cold)
     - 32.1
     - 33.1 (ff_hot)
     - dB
     - characterization, psrr_sweep
   * - PSRR, worst from 1 Hz to 1 MHz
     - code 16, 10 pF, each corner (near 20, 25 and 28 kHz at ss_cold, tt and ff_hot)
     - 30.4 (ss_cold)
     - 30.5
     - 30.6 (ff_hot)
     - dB
     - characterization, psrr_sweep
   * - Start-up time to 1 %
     - 0 V to vdd in 50 µs, code 16, 10 pF, each corner's process and supply at 0 and 70 °C
       (typ at 27 °C), timed from the start of the ramp
     - 564 (ff_hot, 0 °C)
     - 794
     - 1678 (ss_cold, 0 °C)
     - µs
     - sign-off, startup; typ characterization, startup_wave
   * - Start-up time to 1 % from 1.5 V
     - as above, timed from the supply reaching 1.5 V
     - 525 (ff_hot, 0 °C)
     - 760 (0 °C), 870 (70 °C)
     - 1628 (ss_cold, 0 °C)
     - µs
     - sign-off, startup
   * - Start-up time to 1 % from 1.5 V, codes 0, 16, 30 and 31
     - as above at each of those codes
     - 495 (ff_hot, code 0, 0 °C)
     - 690 to 936
     - 1738 (ss_cold, code 31, 0 °C)
     - µs
     - sign-off, startup
   * - VREF at the end of the power-up against the regulated point
     - end of the power-up less the operating point at the same code, over that point, codes 0,
       16, 30 and 31, every corner at 0 and 70 °C
     - −0.0034 (ff_hot, code 31, 0 °C)
     - −0.0005 to 0.0051
     - 0.0051 (tt, code 0, 0 °C)
     - %
     - sign-off, startup
   * - Peak VREF at start-up
     - code 16, every corner at 0 and 70 °C (typ at 27 °C)
     - 705.4 (ff_hot, 70 °C)
     - 725.4
     - 744.6 (ss_cold, 0 °C)
     - mV
     - sign-off, startup; typ characterization, startup_wave
   * - Overshoot at start-up
     - peak less final VREF, as above
     - 0.352 (ff_hot, 0 °C)
     - 0.480
     - 1.44 (ss_cold, 70 °C)
     - mV
     - sign-off, startup; typ characterization, startup_wave
   * - Overshoot at start-up, relative
     - peak less final VREF over final VREF, codes 0, 16, 30 and 31, every corner at 0 and
       70 °C
     - 0.046 (ff_hot, code 31, 0 °C)
     - 0.055 to 0.16
     - 0.33 (ss_cold, code 0, 0 °C)
     - %
     - sign-off, startup
   * - Releases of the start-up branch
     - as above
     - 1
     - 1
     - 1
     -
     - sign-off, startup
   * - Start-up branch current after release
     - from vdd, at the settled end of the power-up, as above
     - 0.053 (ss_cold, code 0, 0 °C)
     - 0.060 to 0.075
     - 0.558 (ff_hot, code 31, 70 °C)
     - nA
     - sign-off, startup
   * - Loop phase margin
     - worst of codes 0, 16 and 31, 10 pF, each corner
     - 83.3 (ss_cold)
     - 84.1
     - 86.2 (ff_hot)
     - °
     - sign-off, loop
   * - Output noise density at 10 Hz
     - procedure's code 12, tt, 1.8 V, 27 °C, estimate from .noise
     -
     - 21.4
     -
     - µV/√Hz
     - characterization, curves
   * - Output noise density at 1 kHz
     - as above
     -
     - 3.61
     -
     - µV/√Hz
     - characterization, curves
   * - Output noise from 0.1 to 10 Hz
     - as above, integrated, rms
     -
     - 131
     -
     - µV
     - characterization, curves
   * - Output resistance
     - DC, 0 to 0.5 nA drawn from vref, procedure's code 12, tt, 1.8 V, 27 °C
     -
     - 8.8
     -
     - MΩ
     - characterization, curves
   * - Core area
     - bmult, bias and trim, 156.1 × 135.5 µm
     -
     - 21,157
     -
     - µm²
     - layout
   * - Model against transistors
     - procedure's code, 0 to 70 °C in 1 °C steps, each corner
     - 125 (ff_hot)
     - 156
     - 156 (tt)
     - µV
     - model bench
   * - Model dies within 100 ppm/°C after trim
     - 200 model dies drawn from ten seeded dies of the bench's own, each corner
     - 100
     - 100
     - 100
     - %
     - yield bench

The supply current is that of the whole macro, start-up branch included. VREF after trim is
higher than at mid code because the procedure's code lies below 16 at every corner. The spread
of VREF over mismatch is left for the second trim for absolute level, which is not part of this
macro.

The start-up was also run beyond the corners, on the same netlists and outside CI. Over the 30
mismatch samples at tt, at 0 and 70 °C, at codes 16 and 31 (`make startup-mismatch`, Start-up
under mismatch), every sample settles within 1164 µs of the supply reaching 1.5 V, lets
go once, overshoots by at most 0.30 % and then draws at most 0.082 nA, and VREF ends within
0.083 % of the regulated point at the same code. At the five crossings where `make crossings` (Corner crossings) runs the startup
bench, at 0 and 70 °C, VREF settles within 1640 µs at mid code, and at codes 0, 16, 30 and 31
within 1696 µs of the supply reaching 1.5 V with one release and at most 0.33 % overshoot, and
ends within 0.0035 % of the regulated point at the same code. With supply ramps of 1 µs and 5 ms, and after brown-outs of
1 ms to 0, 0.3 and 0.45 V (`make startup-supply`, Start-up with other supply ramps and after a
brown-out), VREF settles within 1633 µs of the supply reaching 1.5 V, with one release and at
most 0.20 % overshoot. Dips that the core survives are described under Operation.

Supply rejection
~~~~~~~~~~~~~~~~

The regulation loop holds pg to vdd up to its crossover, which lies at 3.8 to 5.2 kHz at tt
(loop bench of the extracted run of 177d0fd, codes 0, 16 and 31). Above it pg is set by the
diode MPD (1/gm about 7 MΩ at tt) against the capacitance on pg that does not follow the
supply: about 60 fF of wiring to vss, 85 fF from the gate of XREL to the latch node of the
start-up branch, whose 1 pF MIM capacitor holds that node still above about 10 kHz, and 11 fF
from MS. Near 32 kHz vdd − pg then carries the supply's ripple 18.4 dB down, so every PMOS
source on pg (P4, P6, P7, P7C, MP1, MP2, MPD, the OTA's tail and MG) modulates its current by
about 0.2 % per mV of ripple. Of the ripple current into the 10 pF load, P7 carries 63 %, s2
through M7 and its segments 16 %, the drain of M5 through 372 fF of extracted wiring to vref
13 %, and wiring from vdd to vref and to the gate line of trim bit 4 about 6 %. Above about
100 kHz the 10 pF load shunts the ripple and the rejection rises again. This trace was made on
the extracted core before the bound under MS, with AC probes of the psrr_sweep deck at tt
outside the project's benches.

The rejection is worst at 30.5 dB near 25 kHz at tt, 30.4 dB near 20 kHz at ss_cold and
30.6 dB near 28 kHz at ff_hot (psrr_sweep of the characterization run, 20 points a decade from
1 Hz to 1 MHz), against an aim of 40 dB that no row holds. A 5 pF MIM capacitor from pg to vdd,
which makes pg follow the supply above the crossover, with a nulling stack of twelve MR1 units
in place of six to give back the phase that it takes, raised the worst rejection to 41.3, 41.4
and 41.3 dB at the three corners on the extracted core without the bound under MS, with the
psrr, loop, line, supply and startup benches still met there. It is not part of the macro: its
2,500 µm² has no place in the area budget until the capacitors are placed over the transistor
rows of the drawn macro.

The noise figures are an estimate. They come from the small-signal .noise analysis of ngspice
at the settled operating point, and the flicker noise of the kit's models dominates them up to
about 1 kHz. No noise was measured in transient.

Behavioural model
-----------------

veriloga/trenva.va models the macro with the same ports, for simulation of the chip around it.
It gives VREF(T, VDD, code) from the law of the trim, a source behind the output resistance,
and the supply current with the start-up branch after release, over 0 to 70 °C and 1.5 to
1.95 V. It has no start-up behaviour, no noise and no mismatch. `make model` compiles it with
OpenVAF for ngspice. The parameters of each corner are fitted by the model bench to its own
runs of the whole circuit and are listed in the README with the model's equations. In the
model bench of the extracted run of 177d0fd the model follows the transistors at the
procedure's codes 12, 15 and 9 within 156, 125 and 125 µV at tt, ss_cold and ff_hot
(model_agreement).

Typical characteristics
-----------------------

.. figure:: datasheet/vref_temperature_tt.png

   VREF over temperature at codes 0, 16, 31 and the procedure's code, tt, 1.8 V, 10 pF
   (characterization run, curves bench, extracted core).

.. figure:: datasheet/vref_temperature_ss_cold.png

   The same at the ss process and 1.5 V (characterization run, curves bench, extracted core).

.. figure:: datasheet/vref_temperature_ff_hot.png

   The same at the ff process and 1.95 V (characterization run, curves bench, extracted core).

.. figure:: datasheet/slope_code.png

   Slope of VREF from 0 to 70 °C at every code, with the law that the procedure solves from the
   two readings at code 16 with the shipped coefficients (characterization run, curves bench,
   extracted core).

.. figure:: datasheet/supply_temperature.png

   Supply current of the macro over temperature at codes 0 and 16, each corner's process and
   supply (characterization run, curves bench, extracted core).

.. figure:: datasheet/supply_voltage.png

   Supply current over the supply range at 27 °C, codes 0 and 16 (characterization run, curves
   bench, extracted core).

.. figure:: datasheet/startup.png

   VREF from a 50 µs supply ramp at each corner, code 16, 10 pF (characterization run,
   startup_wave bench, extracted core).

.. figure:: datasheet/psrr.png

   Supply rejection from 1 Hz to 1 MHz at each corner, code 16, 10 pF (characterization run,
   psrr_sweep bench, extracted core).

.. figure:: datasheet/noise.png

   Output noise density at the procedure's code, tt, 1.8 V, 27 °C, estimated by .noise
   (characterization run, curves bench, extracted core).

.. figure:: datasheet/mismatch_tc.png

   Trimmed TC of the 30 mismatch samples at tt (extracted run of 177d0fd, trim bench,
   extracted core).

.. figure:: datasheet/mismatch_vref.png

   VREF at 27 °C of the 30 mismatch samples at code 16 and at the procedure's code (extracted
   run of 177d0fd, trim bench, extracted core).

records/plots.py draws these figures from the runs and writes every number that it read to
doc/datasheet/figures.csv.

Layout
------

.. figure:: core_layout.png

   The drawn core, 156.1 × 135.5 µm (layout/core.py).

The core holds 823 MOS, 731 units and 92 dummies. Its DRC is clean in the kit's KLayout deck
and in Magic, and LVS matches cells/core.spice, both in the layout run.
