Trenva voltage reference
========================

Trenva is a sub-microwatt CMOS voltage reference, a hard macro on SKY130 for the always-on
sensor channel of an implantable chip. It is a subthreshold threshold-voltage reference. A
β-multiplier whose resistor is a deep-triode nfet sets a current I_P, and a translinear loop of
subthreshold nfets adds a proportional term to the gate-source voltage of the diode M4, so that

    VREF = VGS4 + η·VT·ln(2·K3·K5 / (K6·K7))

sits near the nfet threshold voltage extrapolated to 0 K. A five-transistor OTA regulates the
core against the supply, a start-up branch injects current until the core conducts, and a 5-bit
code on pins sets K6 and K7 and so the temperature slope of VREF. The code is chosen on the
tester by the trim procedure, which is the Python package `trenva_trim` with its command line
`trenva-trim`.

Features
--------

- VREF of 712 mV at mid code and 733 mV after trim (typical, 1.8 V, 27 °C).
- Trimmed temperature coefficient of 11.8 ppm/°C at typical and at most 17.6 ppm/°C over 30
  mismatch samples, box method from 0 to 70 °C.
- Supply current of 162 nA at mid code and 220 nA at code 0 (typical, 1.8 V, 27 °C), that is
  0.29 to 0.40 µW.
- Supply from 1.5 to 1.95 V with a line sensitivity of 0.04 %/V or less, and PSRR of 57 dB at
  100 Hz with 10 pF on the output.
- Start-up from 0 V within 3.7 ms at every corner, with no overshoot.
- 5-bit trim of the slope on static pins, two tester readings at one code, one command to
  compute the code.
- Only nfet_01v8, pfet_01v8 and cap_mim_m3_1 devices. The drawn core is 16,995 µm².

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
     | startup+------>+  (senses the MR1 gate line vrc)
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
     - 31 unit segments each of M6 and M7 in binary groups, switched at their gates, with
       inverters from the pins
   * - ota
     - PMOS pair, NMOS mirror, tail from pg, Miller MIM with a nulling stack
   * - startup
     - injector on ctl, sensor of MR1 units on vrc over a guard on the tail line, clamp

bmult, bias and trim form the drawn core. The OTA and the start-up branch are schematics and
are not laid out yet, so the area below is that of the core alone.

Operation
---------

When vdd rises, the start-up branch pulls ctl up until a copy of MR1 on vrc conducts, and then
lets go. The OTA holds the drains of the β-multiplier equal from then on, and VREF charges its
load to the final value without overshoot. The trim pins must be static. Adding segments to M6
and M7 lowers the slope of VREF over temperature along a logarithmic law, so code 0 gives the
most positive slope and code 31 the most negative. The typical die reaches zero slope near
code 11, and mid code 16 leaves a negative slope of about −74 ppm/°C.

The output is the gate and drain of M7 at a few nanoamperes. Its DC output resistance is about
10 MΩ, so a DC load of 0.1 nA moves VREF by about 1 mV. VREF must drive only MOS gates and at
most 10 pF.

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
     - the code is printed and the die is trimmed to within half a step
   * - 2
     - bad input: a missing, non-numeric or out-of-range voltage, or coefficients that do not fit
       the law
   * - 3
     - reject: the code is printed, and the reason is written on standard error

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

Two cheaper modes gate nothing, and the tester should run the two-temperature procedure above:

- the untrimmed default code (`trenva-trim default`), the procedure's code at tt, for a part
  that is not trimmed;
- the one-temperature procedure (`trenva-trim solve --v27 V27 --one-temperature`), which
  estimates the slope at code 16 from the level at 27 °C by a line fitted over the
  mismatch-free dies of tt, ss_cold and ff_hot.

MODES_TABLE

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
     - the extracted sign-off run of fb64e87, that is `signoff run` on signoff/trenva.toml and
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
     - `signoff sim signoff/trenva.toml model --corner CORNER` at the three corners
     - Verilog-A model against the extracted core
   * - yield bench
     - `signoff sim signoff/trenva.toml yield --corner CORNER` at the three corners
     - ten seeded dies on the extracted core, 200 Verilog-A model dies

The Run column names the run and then its bench. The curves bench reads VREF from DC points at
fixed codes, each started from the end of a transient hold that the trim pins reached, as the
trim bench does, on the core and the OTA without the start-up branch. It takes the supply
current from held transients of the whole macro, start-up branch included, and VREF in those
transients agrees with the DC points to 0.23 µV or better.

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
     - 690.8 (ff_hot)
     - 712.0
     - 731.2 (ss_cold)
     - mV
     - sign-off, supply
   * - VREF at mid code, 27 °C
     - code 16, each corner's process and supply at 27 °C
     - 693.5 (ff_hot)
     - 712.0
     - 730.0 (ss_cold)
     - mV
     - sign-off, trim
   * - VREF after trim, 27 °C
     - procedure's code, each corner's process and supply at 27 °C
     - 718.6 (ff_hot)
     - 732.5
     - 741.7 (ss_cold)
     - mV
     - sign-off, trim
   * - VREF at mid code, mismatch spread
     - code 16, tt, 27 °C, 30 samples (typ is the mean, σ 11.4 mV)
     - 694.9
     - 714.9
     - 737.5
     - mV
     - sign-off, trim
   * - VREF after trim, mismatch spread
     - procedure's code, tt, 27 °C, 30 samples (typ is the mean, σ 10.3 mV)
     - 715.7
     - 733.4
     - 756.5
     - mV
     - sign-off, trim
   * - TC before trim
     - code 16, box method over 0 to 70 °C in 1 °C steps, each corner's process and supply
     - 49.1 (ss_cold)
     - 73.9
     - 97.3 (ff_hot)
     - ppm/°C
     - characterization, curves
   * - Slope at mid code, mismatch spread
     - code 16, from 0 to 70 °C, tt, 30 samples (typ is the mean, σ 4.8 ppm/°C)
     - −87.6
     - −75.7
     - −69.2
     - ppm/°C
     - sign-off, trim
   * - TC after trim
     - procedure's code, box method over 0 to 70 °C in 1 °C steps, each corner's process and
       supply
     - 4.97 (ss_cold)
     - 11.78
     - 11.78 (tt)
     - ppm/°C
     - sign-off, trim
   * - TC after trim, mismatch spread
     - as above, tt, 30 samples (typ is the mean)
     - 3.31
     - 9.95
     - 17.62
     - ppm/°C
     - sign-off, trim
   * - Procedure's code
     - the three corners, then the 30 samples at tt
     - 10, 10
     - 11
     - 13, 12
     -
     - sign-off, trim
   * - Residual slope at the best code
     - the three corners, then the worst of the 30 samples
     - 0.104
     - 0.493
     - 0.493, 0.4995
     - LSB
     - sign-off, trim
   * - Supply current
     - code 0 (the highest), each corner at its own supply and temperature
     - 174.9 (ss_cold)
     - 220.4
     - 270.1 (ff_hot)
     - nA
     - sign-off, supply
   * - Supply current at mid code
     - code 16, each corner's process and supply at 27 °C
     - 134.5 (ss_cold)
     - 161.5
     - 185.7 (ff_hot)
     - nA
     - characterization, curves
   * - Supply current, whole range
     - code 0, each process over 0 to 70 °C at its corner's supply and over 1.5 to 1.95 V at
       27 °C
     -
     -
     - 270.1 (ff, 1.95 V, 70 °C)
     - nA
     - characterization, curves
   * - Line sensitivity
     - code 16, 1.5 to 1.95 V, each corner's process and temperature
     - 0.030 (ss_cold)
     - 0.032
     - 0.037 (ff_hot)
     - %/V
     - sign-off, line
   * - PSRR at 100 Hz
     - code 16, 10 pF, each corner
     - 56.8 (ff_hot)
     - 57.4
     - 58.9 (ss_cold)
     - dB
     - sign-off, psrr
   * - PSRR at 1 kHz
     - code 16, 10 pF, each corner
     - 39.2 (ff_hot)
     - 40.0
     - 42.2 (ss_cold)
     - dB
     - characterization, psrr_sweep
   * - PSRR at 10 kHz
     - code 16, 10 pF, each corner
     - 43.2 (ss_cold)
     - 47.1
     - 47.8 (ff_hot)
     - dB
     - characterization, psrr_sweep
   * - Start-up time to 1 %
     - 0 V to vdd in 50 µs, code 16, 10 pF, each corner's process and supply at 0 and 70 °C
       (typ at 27 °C)
     - 747 (ss_cold, 0 °C)
     - 2436
     - 3680 (ss_cold, 70 °C)
     - µs
     - sign-off, startup; typ characterization, startup_wave
   * - Peak VREF at start-up
     - as above, every corner at 0 and 70 °C
     - 690.8 (ff_hot, 70 °C)
     - 713.7 (0 °C), 710.0 (70 °C)
     - 731.2 (ss_cold, 0 °C)
     - mV
     - sign-off, startup
   * - Overshoot at start-up
     - peak less final VREF, as above
     -
     - 0
     - below 0.001
     - mV
     - sign-off, startup
   * - Loop phase margin
     - worst of codes 0, 16 and 31, 10 pF, each corner
     - 94.1 (ss_cold)
     - 97.3
     - 97.9 (ff_hot)
     - °
     - sign-off, loop
   * - Output noise density at 10 Hz
     - procedure's code 11, tt, 1.8 V, 27 °C, estimate from .noise
     -
     - 14.7
     -
     - µV/√Hz
     - characterization, curves
   * - Output noise density at 1 kHz
     - as above
     -
     - 2.2
     -
     - µV/√Hz
     - characterization, curves
   * - Output noise from 0.1 to 10 Hz
     - as above, integrated, rms
     -
     - 91
     -
     - µV
     - characterization, curves
   * - Output resistance
     - DC, 0 to 0.5 nA drawn from vref, procedure's code 11, tt, 1.8 V, 27 °C
     -
     - 10.5
     -
     - MΩ
     - characterization, curves
   * - Core area
     - bmult, bias and trim, 157.2 × 108.1 µm
     -
     - 16,995
     -
     - µm²
     - layout
   * - Model against transistors
     - procedure's code, 0 to 70 °C in 1 °C steps, each corner
     - 93 (tt)
     - 93
     - 170 (ss_cold)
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
higher than at mid code because the procedure's code lies below 16. The spread of VREF over
mismatch is left for the second trim for absolute level, which is not part of this macro.

The noise figures are an estimate. They come from the small-signal .noise analysis of ngspice
at the settled operating point, and the flicker noise of the kit's models dominates them up to
about 1 kHz. No noise was measured in transient.

Behavioural model
-----------------

veriloga/trenva.va models the macro with the same ports, for simulation of the chip around it.
It gives VREF(T, VDD, code) from the law of the trim, a source behind the output resistance,
and the supply current, over 0 to 70 °C and 1.5 to 1.95 V. It has no start-up behaviour, no
noise and no mismatch. `make model` compiles it with OpenVAF for ngspice. The parameters of
each corner are fitted by the model bench to its own runs of the whole circuit and are listed
in the README with the model's equations. The model follows the transistors at the procedure's
code within 93, 170 and 104 µV at tt, ss_cold and ff_hot.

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
   two readings at code 16 (characterization run, curves bench, extracted core).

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

   Trimmed TC of the 30 mismatch samples at tt (extracted sign-off run of fb64e87, trim bench,
   extracted core).

.. figure:: datasheet/mismatch_vref.png

   VREF at 27 °C of the 30 mismatch samples at code 16 and at the procedure's code (extracted
   sign-off run of fb64e87, trim bench, extracted core).

records/plots.py draws these figures from the runs and writes every number that it read to
doc/datasheet/figures.csv.

Layout
------

.. figure:: core_layout.png

   The drawn core, 157.2 × 108.1 µm (layout/core.py).

The core holds 601 MOS, 531 units and 70 dummies. Its DRC is clean in the kit's KLayout deck
and in Magic, and LVS matches cells/core.spice, both in the layout run.
