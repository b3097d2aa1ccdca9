Design review
=============

The architecture was reviewed before design work by reading the kit's model cards and by hand
calculation. A second reading of the plan added one case about the nulling device. The table
keeps each finding with its severity, the fix, and the test or run that covers it, with the
figure that run gave. Runs named `signoff sim` were made on the schematic with
`signoff sim signoff/trenva.toml BENCH --corner CORNER`; runs named `signoff run` are the
whole sign-off of signoff/trenva.toml, also on the schematic. pytest cases are in tests/.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 30

   * - Finding
     - Failing case
     - Fix
     - Covered by, with its figure
   * - R1, serious
     - The logarithmic law makes the range lopsided about code 16, so a die at +190 ppm/°C at
       code 16 could end at code 31 with 3.9 steps left.
     - The typical zero slope is designed near code 10 (M6 and M7 base sizes), and the
       procedure still measures at code 16.
     - Trim bench at every corner, slopes at codes 16, 0 and 31 (ppm/°C): tt −84.0, +249.7,
       −289.3; ss_cold −60.1, +267.9, −262.2; ff_hot −106.6, +234.0, −316.2. Best codes 11,
       12 and 10 (`signoff sim ... trim --samples 0`). The mismatch samples give no figure
       yet, because their die sweeps are rejected (design failures, open entry).
   * - R2, serious
     - A residual in the mean of both neighbouring steps reads above 0.5 on a die at its
       best code, because steps shrink with code.
     - The step is the one between the best code and its neighbour across the zero of the
       slope, or towards zero where the slope keeps its sign.
     - pytest `test_residual_around_carry` (zero at 0.49 and 0.51 of a step at codes 14, 15
       and 16, across the 15/16 carry) and `test_mean_step_would_overstate_residual` (the
       mean-step figure exceeds 0.5 where the defined one does not), both passing. Residual
       at the corners from the trim bench: tt 0.005, ss_cold 0.301, ff_hot 0.106 LSB.
   * - R3, serious
     - ctl and nb are both near 1 GOhm and the Miller zero gm/Cc sits near crossover with a
       tail of one I_P, which leaves 33 to 42°.
     - OTA tail of four I_P, a 2.45 pF MIM from ctl to nb in series with a nulling stack of
       six MR1 units on the gate line gn.
     - Loop bench, worst of codes 0, 16 and 31 with 10 pF: tt 98.4°, ss_cold 95.1°,
       ff_hot 99.1°, the worst at code 31 at every corner (whole sign-off run).
   * - R4, serious
     - After release the 10 pF charges with I_eq(VREF), and an inverter sensor releasing at
       0.45 V takes 4.4 to 8.9 ms.
     - The sensor is a stack of MR1 units on the unloaded copy vrc of the M7 branch, over a
       guard on the tail line; the injector is clamped.
     - Startup bench at every corner at 0 and 70 °C, release voltage printed: settling 2206 and
       2043 us at tt, 906 and 3027 us at ss_cold, 1836 and 1701 us at ff_hot (0 and 70 °C);
       release at 364, 286, 974, 189, 673 and 557 mV in the same order (whole sign-off run).
       At ss_cold and 0 °C vref overshoots to the release point before it settles.
   * - R5, serious
     - A command bench running inside a mismatch sample would fit the law to the die itself.
     - The coefficient runs use a copy of the header followed by `.param MC_MM_SWITCH=0`.
     - The trim bench repeats the mismatch-free sweep at code 0 with the seed raised by 7919
       and fails above 1 uV: seed_difference_uv is 0 at tt, ss_cold and ff_hot.
   * - Second review, case 1
     - The nulling nfet between ctl and nb, both near 0.46 V, with its gate on vref is 0.2 V
       below threshold, so the MIM is disconnected at crossover.
     - Its gate is the line gn, a diode stack of four MR1 units on a copy of M1 fed with
       I_P, so the stack keeps MR1's overdrive with body effect and tracks it with
       temperature.
     - DC run at typical: the six-unit stack is 4e11 Ohm with its gate on vref and 1.05e7
       Ohm on gn. Loop bench margins as for R3.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 26

   * - Finding
     - Case
     - Fix
     - Covered by
   * - m1
     - η is about 1.45, not 1.3, so steps are larger than first planned.
     - The procedure fits g·η and u to a mismatch-free sweep at the corner.
     - Trim bench: fitted gain 306, 314 and 301 uV/°C per unit of ln K at tt, ss_cold and
       ff_hot, u 0.084, 0.082 and 0.085.
   * - m2
     - I_P rises at low codes, so the supply current is highest at code 0.
     - The supply bench measures the current at code 0.
     - Supply bench, code 0: 220.4 nA at tt against 161.5 nA at
       code 16 (whole sign-off run).
   * - m3
     - MR1 is in moderate inversion, so the closed form for I_P reads high.
     - MR1 is sized from simulation: eight 0.5/15 um units in series (L/W 240).
     - Supply and trim benches (I_P enters VREF and the supply current).
   * - m4
     - Devices of a pair in different model bins differ in kt1 by up to 25 mV.
     - Pairs, segments, M4 and MR1 are repeated instances of one unit device, typed out by
       cells/generate.py; no subcircuit carries m=.
     - cells/generate.py and the generated netlists.
   * - m5
     - The OTA pair's source-gate voltage leaves little headroom for the tail at ss_cold.
     - The pair's well is at its common source, and each side is eight 5/1 um units; the
       4/3 um pair had left the tail 33 mV.
     - Power-up transient at ss_cold, code 0: common source 1.300 V, 200 mV across the tail.
   * - m6
     - The code term needs K(c) = K6(c)·K7(c).
     - The law is written with K(c) = K6(c)·K7(c).
     - pytest `test_fit_recovers_coefficients` and `test_solve_tester_readings`.
   * - m7
     - CI time on two cores.
     - Both mismatch rows read the same 30 trim runs; the sweeps start from one settled state.
     - Whole sign-off run in a fresh clone on two cores: 2077 s for the
       spec group, of which the 33 trim runs take most. The 30-minute aim is missed.
   * - m8
     - The pair source s1 binds its 150 mV floor at 0 °C and code 31.
     - M3 is 175 units of 1.5/6 um against M4 of three 0.5/15 um units (K3/K4 about 440).
     - DC sweep of codes 0 to 31 at ss_cold and 0 °C from the trim bench's settled state
       (schematic, core and OTA): s1 is 214 mV at code 0 and 208 mV at code 31, s2 313 and
       266 mV.
