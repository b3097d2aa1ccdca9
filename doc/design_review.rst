Design review
=============

The architecture was reviewed before design work by reading the kit's model cards and by hand
calculation. A second reading of the plan added one case about the nulling device. The second
review read the first circuit and the revised plan, and a third review, the last section, read
the plan beyond the specification. The tables keep each finding with its severity, the fix,
and the test or run that covers it, with the figure that run gave.

A figure comes from the extracted run of b73479d unless its row names another run. That run is
the whole sign-off of signoff/trenva.toml and signoff/core.toml made by `.ci/run` in a fresh
clone of commit b73479d, in which every bench simulates the core extracted from its layout
(capacitance only) with the OTA and the start-up branch as schematics. The start-up branch of
that commit holds the 1 pF capacitor on its latch node (B2). The first circuit is the
circuit before the finer trim step and the start-up branch that lets go. A few rows keep a
figure of a one-off run on the first circuit, which was not repeated on the present one, and
say so. Runs named `signoff sim` were made with `signoff sim signoff/trenva.toml BENCH --corner
CORNER`. pytest cases are in tests/, and all 346 of them passed in the extracted run of
b73479d.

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
     - The base of 36 units under the 31 segments of each of M6 and M7 places the typical zero
       slope below code 16 (near code 12 at tt), and the procedure still measures at code 16.
     - Trim bench at every corner, slopes at codes 16, 0 and 31 in ppm/°C, extracted run of
       b73479d: tt −32.5, +102.8 and −136.9, ss_cold −9.1, +123.8 and −111.7, ff_hot −54.4,
       +83.8 and −161.0, with best codes 12, 15 and 9. Over the 30 mismatch samples at tt the
       slope at code 16 runs from −67.0 to −29.1 ppm/°C, at code 0 from +60.8 to +105.8 and at
       code 31 from −164.4 to −132.0. The best codes of the samples are 10 to 12, except code 7
       in sample 6.
   * - R2, serious
     - A residual in the mean of both neighbouring steps reads above 0.5 on a die at its
       best code, because steps shrink with code.
     - The step is the one between the best code and its neighbour across the zero of the
       slope, or towards zero where the slope keeps its sign.
     - pytest `test_residual_around_carry` (zero at 0.49 and 0.51 of a step at codes 14, 15
       and 16, across the 15/16 carry) and `test_mean_step_would_overstate_residual` (the
       mean-step figure exceeds 0.5 where the defined one does not), both passing. Residual
       at the corners in the extracted run of b73479d is 0.200 LSB at tt, 0.229 at ss_cold
       and 0.246 at ff_hot. Over the 30 samples it runs from 0.013 to 0.479 LSB, the worst in
       sample 7.
   * - R3, serious
     - ctl and nb are both near 1 GOhm and the Miller zero gm/Cc sits near crossover with a
       tail of one I_P, which leaves 33 to 42°.
     - OTA tail of four I_P, a 2.45 pF MIM from ctl to nb in series with a nulling stack of
       six MR1 units on the gate line gn.
     - Loop bench, worst of codes 0, 16 and 31 with 10 pF, extracted run of b73479d: tt
       99.0°, ss_cold 97.4°, ff_hot 100.8°, the worst at code 31 at every corner.
   * - R4, serious
     - After release the 10 pF charges with I_eq(VREF), and an inverter sensor releasing at
       0.45 V takes 4.4 to 8.9 ms.
     - The sensor is a stack of eight 2/15 um units with their gates on vrc, the unloaded copy
       of the M7 branch, over a guard on the tail line g4, so it trips only once the core
       carries current. Until then followers from vdd with their gates on sense lift ctl, vref
       and g4. A latched pull-up of forty 0.75/20 um units holds sense high, and a switch at
       the foot of its stack opens once a quarter copy of I_P has latched the release. A
       dead-core detector arms the latch again, and a catch-up of three I_P copies charges
       vref while a comparator finds it below vrc.
     - Startup bench at every corner at 0 and 70 °C after a 50 us supply ramp, with VREF at
       the release printed, extracted run of b73479d. Settling to 1 % from the start of the
       ramp takes 953 and 1052 us at tt, 1442 and 1396 us at ss_cold and 1008 and 960 us at
       ff_hot (0 and 70 °C), and from the supply reaching 1.5 V 911 and 1010, 1392 and 1346,
       and 970 and 922 us. The last release is at 702, 674, 667, 630, 703 and 681 mV in the
       same order, with one release at every point.
   * - R5, serious
     - A command bench running inside a mismatch sample would fit the law to the die itself.
     - The coefficient runs use a copy of the header followed by `.param MC_MM_SWITCH=0`.
     - The trim bench repeats the mismatch-free code-16 points with the seed raised by 7919
       and fails above 1 uV. In the extracted run of b73479d seed_difference_uv is 0.0000 at
       tt, ss_cold and ff_hot and in all 30 samples.
   * - Second review, case 1
     - The nulling nfet between ctl and nb, both near 0.46 V, with its gate on vref is 0.2 V
       below threshold, so the MIM is disconnected at crossover.
     - Its gate is the line gn, a diode stack of four MR1 units on a copy of M1 fed with
       I_P, so the stack keeps MR1's overdrive with body effect and tracks it with
       temperature.
     - DC run at typical on the schematic of the first circuit: the six-unit stack is 4e11
       Ohm with its gate on vref and 1.05e7 Ohm on gn. Loop bench margins as for R3
       (extracted run of b73479d).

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
     - Trim bench, extracted run of b73479d: fitted gain 309.5, 316.7 and 304.0 uV/°C per unit
       of ln K at tt, ss_cold and ff_hot, u 0.0243, 0.0240 and 0.0245.
   * - m2
     - I_P rises at low codes, so the supply current is highest at code 0.
     - The supply bench measures the current at code 0.
     - Supply bench at code 0, extracted run of b73479d: 173.6 nA at tt, 144.9 nA at ss_cold
       and 209.9 nA at ff_hot. At code 16 the same run gives 149.8 nA at tt (trim bench,
       27 °C), 124.5 nA at ss_cold (startup bench, 0 °C) and 182.0 nA at ff_hot (startup
       bench, 70 °C).
   * - m3
     - MR1 is in moderate inversion, so the closed form for I_P reads high.
     - MR1 is sized from simulation: eight 0.5/15 um units in series (L/W 240).
     - Supply and trim benches of the extracted run of b73479d (I_P enters VREF and the supply
       current).
   * - m4
     - Devices of a pair in different model bins differ in kt1 by up to 25 mV.
     - Pairs, segments, M4 and MR1 are built from one unit device each. In the schematic an
       array is one instance with m=N mult=N, and in the layout every unit is drawn.
     - The cell netlists, and the LVS of signoff/core.toml in the extracted run of b73479d,
       where 78 devices and 15 ports match after parallel units merge, with 729 units and 92
       dummies drawn.
   * - m5
     - The OTA pair's source-gate voltage leaves little headroom for the tail at ss_cold.
     - The pair's well is at its common source, and each side is eight 5/1 um units. The
       4/3 um pair had left the tail 33 mV.
     - Power-up transient at ss_cold, code 0, on the schematic of the first circuit: common
       source 1.300 V, 200 mV across the tail. The OTA is unchanged since. In the extracted
       run of b73479d the trim bench's DC point at ss_cold, code 0 and 0 °C has the common
       source at 1.284 V, 216 mV below the 1.5 V supply.
   * - m6
     - The code term needs K(c) = K6(c)·K7(c).
     - The law is written with K(c) = K6(c)·K7(c).
     - pytest `test_fit_recovers_coefficients` and `test_solve_tester_readings`, both passing.
   * - m7
     - CI time on two cores.
     - The four mismatch rows read the same 30 trim runs, and the sweeps start from one
       settled state.
     - Extracted run of b73479d in a fresh clone on 8 cores: 1236 s for the spec group of
       signoff/trenva.toml. The time of the whole `.ci/run` is under P5 below.
   * - m8
     - The pair source s1 binds its 150 mV floor at 0 °C and code 31.
     - M3 is a large array of 1.5/6 um units against a small M4 of 0.5/15 um units, 175 units
       against three in the first circuit (K3/K4 about 440) and 239 against two now.
     - DC sweep of codes 0 to 31 at ss_cold and 0 °C from the trim bench's settled state
       (schematic of the first circuit, core and OTA): s1 is 214 mV at code 0 and 208 mV at
       code 31, s2 313 and 266 mV. In the extracted run of b73479d the trim bench's DC points
       at ss_cold and 0 °C give s1 220.7 mV at code 0 and 218.0 mV at code 31, s2 303.0 and
       282.7 mV.

Second review: the first circuit and the revised plan
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 30

   * - Finding
     - Failing case
     - Fix
     - Covered by, with its figure
   * - C1, serious
     - 29 of 30 mismatch samples needed gmin stepping in the die sweep, which crosses a
       change of code at every jump from 70 to 0 °C, and were voided, so the mismatch rows
       had no figure.
     - The die is measured as the tester and the law need it. Codes change only by pin edges
       through 10 kOhm in transients of the die (Gray order, one pin a change), and the
       values come from DC points at a fixed code started from the end of each hold.
       Any stepping still voids a run.
     - tc_trimmed_mismatch and trim_residual_mismatch over all 30 samples, extracted run of
       b73479d: trimmed TC 4.38 to 19.24 ppm/°C (worst sample 6), residual 0.013 to 0.479 LSB
       (worst sample 7), no run voided. A sample took 2880 to 3246 transient steps and 147
       to 289 DC points.
   * - C2, serious
     - The netlists were typed out by a script, with arrays as hundreds of identical lines.
     - Hand-written cells, each array one instance with m=N mult=N.
     - Trim bench at tt on the schematic of the first circuit, written-out cells against
       hand-written cells: procedure's code 11 and best code 11 in both. A DC operating point
       at reltol 1e-7 after a 6 ms transient, run outside the sign-off on both netlists of the
       first circuit, gives the same VREF to 0.1 uV at codes 11 and 16 at 0, 27 and 70 °C.
       The comparison was not repeated on the present circuit.
   * - C3, serious
     - `trenva-trim solve --v27 0.70 --v70 0.75` printed 31 and exited 0 with 1,490 ppm/°C
       left.
     - When the predicted residual at the chosen code exceeds half a step, the command
       prints the code, gives the reason on standard error and exits with status 3.
     - pytest `test_solve_rejects_die_outside_the_range` (both ends, and 0.51 LSB just
       outside each end), `test_solve_accepts_just_inside_the_range` (0.49 LSB at codes 0
       and 31), `test_assess_at_the_ends` and `test_assess_accepts_every_die_inside_the_range`,
       all passing.
   * - C4, serious
     - At ss_cold and 0 °C the injector kicked twice and VREF rose to about 1.05 V before it
       settled to 0.731 V.
     - The injector is a follower from vdd into ctl with its gate on sense. XLIM, a copy of
       the lower diode of the two-diode clamp on sense, loads ctl so that ctl stays below
       the clamp's middle node and MS carries at most about three times the pull-up current.
       A weak follower lifts g4 with it, so that the tails keep up with the injected
       current. The startup bench prints the peak VREF and the number of injector releases.
     - Startup bench, extracted run of b73479d, peak against final VREF at 0 and 70 °C (the
       final value from the printed peak and overshoot): 726.6 against 725.8 mV and 725.5
       against 724.1 mV at tt, 748.8 against 743.2 mV and 748.9 against 742.7 mV at ss_cold,
       708.0 against 707.7 mV and 705.4 against 705.0 mV at ff_hot. The overshoot is at most
       0.84 % (ss_cold, 70 °C), with one release at every point. With a 1/1 um injector the
       schematic of the first circuit peaked at 1102 mV (Design failures, section Start-up
       overshoot at ss_cold and 0 C).
   * - P1, serious
     - MS, M3C and M5C were in no layout group, so LVS would fail.
     - All three are drawn beside their arrays, and the layout script checks its devices and
       nets against cells/core.spice before it writes the GDS.
     - LVS of signoff/core.toml, extracted run of b73479d: 78 devices and 15 ports match
       after parallel units merge. DRC finds no violation in the kit's KLayout deck and no
       error in Magic. In the faults check of the same run, one M2 unit strapped to the na
       track (tests/faults/layout_strap.patch) fails LVS with 62 nfets in the layout against
       61 in the schematic.
   * - P2, serious
     - A purely proportional code term in the model is 2.6 mV off at tt.
     - The model's code term is ln(K(c)/K(16))·(a + b·T), fitted with the code-16 curve
       and u to the 0, 27 and 70 °C levels of the fit codes, leaving out the procedure's code.
     - model_agreement, model bench on the extracted core in the extracted run of b73479d:
       156, 125 and 125 uV at tt, ss_cold and ff_hot, at the procedure's codes 12, 15 and 9,
       with a fit rms of 36 to 40 uV. The same bench also fits a purely proportional term
       (a = 0) and prints its error, 116, 136 and 185 uV. The proportional term is therefore
       not 2.6 mV off on this circuit, because the joint fit of the code-16 curve and u
       absorbs most of the constant part. The plan's 2.6 mV came from a proportional term
       with g taken from the slopes alone. The term a + b·T is kept because it lowers the
       worst of the three corners from 185 to 156 uV, although at tt the proportional term
       is 40 uV closer.
   * - P3, serious
     - A yield of model dies that differ only in level and slope would be circular.
     - The yield bench fits its own seeded dies and draws from their joint spread.
     - trim_yield_stretch, yield bench on the extracted core in the extracted run of b73479d:
       ten dies of their own seeds (501 to 510) at each corner, each with its own law
       (code-16 level, slope and curvature, a, b and u, fit rms 37 to 179 uV), and 200 model
       dies drawn from their mean and covariance. At tt the seeded dies spread with σ 19.1 mV
       in level, 6.1 uV/K in the code-16 slope and 146 nV/K² in curvature. The 30 samples of
       the trim bench at tt spread with σ 18.6 mV in the mid-code VREF at 27 °C and 5.8 uV/K
       in the code-16 slope from 0 to 70 °C (computed from their trim bench figures). Yield
       is 100 % at tt, ss_cold and ff_hot, with the worst model die at 25.3, 24.2 and 27.6
       ppm/°C. The model dies carry no error of single trim segments, which the fit rms shows.
   * - P4, serious
     - A DC branch 1.3 mV off its solution passed the current and regulation checks.
     - The 0 and 70 °C points of the procedure's code and of the best code are checked
       against a 3 ms settled transient of the same die, to 10 uV.
     - transient_check_uv per sample, extracted run of b73479d: at most 0.46 uV (sample 14)
       over the 30 samples, 0.07 to 0.28 uV at the three corners.
   * - P5, serious
     - The trim runs on the extracted core would take most of CI's time.
     - The trim bench's cost is held by count of transient steps and DC points, and each
       sample measures a window of codes about the procedure's code (third review, B3).
     - Extracted run of b73479d: 2880 to 3246 transient steps and 147 to 289 DC points a
       sample, with 9 to 11 codes measured and no widening. The whole `.ci/run` in a fresh
       clone on 8 cores took 1560 s and 152 CPU minutes (138.3 of user and 13.9 of system
       time). The spec group of signoff/trenva.toml took 1236 s and its faults 263 s, while
       signoff/core.toml ran beside them with a spec group of 284 s. The 30-minute aim is
       met, and the aim of 120 CPU minutes is missed by about 32 minutes. In the faults
       check, the cascode gate line vc on vdd (tests/faults/cascode_gate_on_vdd.patch) fails
       line_sensitivity with 1.98, 1.92 and 2.08 %/V at tt, ss_cold and ff_hot. The time of
       single benches was not recorded in this run. On the extracted core of the first
       circuit a trim sample took about 105 CPU seconds (`signoff sim signoff/trenva.toml
       trim --corner tt --samples 2`, outside the sign-off) and the loop bench 7.4 CPU
       minutes at ss_cold. Before the trim window, the whole `.ci/run` of 868c2e8 took
       1950 s and 191 CPU minutes alone on the machine.

Minor findings of the second review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Case
     - Fix
     - Covered by
   * - Two trim groups exchanged make the law fit fail for most pairs, so such a model fault
       would only crash.
     - The model fault exchanges the pins of bit cells 1 and 2, in the schematic and in the
       drawing alike, so LVS still matches (tests/faults/trim_bits_exchanged.patch).
     - model_agreement under the fault, faults check of the extracted run of b73479d: 5147 uV
       at tt, which fails the limit of 1000 uV, but 590 uV at ss_cold and 209 uV at ff_hot,
       which pass it. The procedure's codes stay at 12, 15 and 9, and the law fit leaves 2.1
       to 2.5 mV rms against 36 to 40 uV on the clean core. At tt on the first circuit,
       `signoff sim` of the model bench on a patched copy with its GDS remade showed the
       procedure's fit still succeeding (code 11) and the model 9,997 uV off (fit rms
       5.5 mV), against 93 uV on the clean copy.
   * - Magic's latch-up rules want a tap within 15 um of every device.
     - Substrate tap strips run between the rows of every array.
     - Magic's full DRC of signoff/core.toml in the extracted run of b73479d, no errors.
   * - The wire loads between the blocks were written three times, and the trim bench kept
       the index source of a withdrawn sweep.
     - cells/wires.spice holds them once, and trenva.spice, the loop bench and the trim bench
       instantiate it. benches/trim_top.spice has no index source or code level.
     - The loop and trim benches in the extracted run of b73479d.
   * - A configuration of kind analog needs a row measured by a bench, and an area row alone
       made its spec check end in an error.
     - signoff/core.toml also judges VREF at tt from the supply bench on the extracted core.
     - signoff/core.toml, extracted run of b73479d: 724.96 mV at tt (at least 550, at most
       900).

Third review: the plan beyond the specification
-----------------------------------------------

The third review read the plan for the start-up branch that lets go, the finer trim step, the
trim modes and the drawn macro. Its figures come from the extracted run of b73479d (startup and
trim benches at the three corners, the 30 trim samples at tt) and from three records made with
the 1 pF capacitor on the latch node: Corner crossings (`make crossings`, five crossings at 0
and 70 °C for the startup bench, sf and fs at 1.5 V for the trim bench), Start-up under
mismatch (`make startup-mismatch`, 30 samples at tt, 0 and 70 °C) and Start-up with other
supply ramps and after a brown-out (`make startup-supply`, ramps of 1 µs and 5 ms and 1 ms
dips to 0, 0.3 and 0.45 V at the three corners, 0 and 70 °C). All of them simulate the
extracted core with the OTA and the start-up branch as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 30

   * - Finding
     - Failing case
     - Fix
     - Covered by, with its figure
   * - B1, serious
     - The settling budget of 2.5 ms had no means. On the extracted core the first branch
       (before commit ee87518) settled in 2.55 ms at tt and 0 °C, 3.68 ms at ss_cold and
       70 °C and 2.88 ms in the worst mismatch sample. A weaker pull-up alone releases later,
       and a ramp longer than 2.5 ms fails a time taken from the start of the ramp.
     - Settling is timed from the supply reaching 1.5 V (startup.settle_supply_us). A latched
       pull-up of the old strength is switched off by a quarter copy of I_P once the sensor
       trips, followers from vdd lift ctl, vref and g4, and a catch-up of three I_P copies
       charges vref while it lies more than nVT·ln 2 below vrc, which ends below the regulated
       vref at every trim code. While the injector works an MR1 unit ties nb to na, so that the
       Miller capacitor's charge from the ramp does not hold the OTA against the injector.
     - startup_settle_supply (at most 2500 µs), extracted run of 177d0fd at codes 0, 16, 30 and
       31, 0 and 70 °C: at most 936 µs at tt, 1738 µs at ss_cold (code 31, 0 °C) and 734 µs at
       ff_hot, with one release everywhere; at code 16 760 and 870 µs at tt. VREF ends within
       0.0051 % of the regulated point at the same code (startup_vref_dc); a one-unit
       comparator had held codes 30 and 31 about 5 % high. Overshoot at most 0.33 %, against
       10 %. The supply record gives 1633 µs after the ramps and brown-outs, the crossings
       1696 µs, and the 120 runs of Start-up under mismatch 1164 µs.
   * - B2, serious
     - A passive pull-up of 2 nA does not fit. The 40-unit stack of the first branch drew 8 to
       30 nA on the extracted core, 2 nA at ff_hot needs about 600 units, and a leakage
       pull-up loses to the sensor's leakage at fs.
     - The pull-up keeps its strength until the core holds, and a switch at the foot of the
       stack then opens. A dead-core detector (pg near vdd with g4 near vss) arms the latch
       again. A 1 pF MIM capacitor (XRC, 22 x 22 µm) from the latch node `released` to vss
       holds that node where a supply dip left it, so the pull-up lifts sense and the
       injector restarts a core that a dip to 0.45 V left half alive (Design failures,
       section Core left half alive by a dip to 0.45 V).
     - startup_standing_current (at most 2 nA), read at the settled end of the startup
       bench, extracted run of b73479d: 0.052 to 0.390 nA, the most at ff_hot and 70 °C
       (leakage of the detector's copies). The crossings give 0.051 to 0.390 nA and the
       mismatch samples 0.058 to 0.077 nA, and after the ramps and the dips it is at most
       0.390 nA. Every dip to 0, 0.3 and 0.45 V restarts the core with one release. At
       ss_cold and 0 °C the dip to 0.45 V settles 1233.1 µs after the supply comes back
       through 1.5 V.
   * - B3, serious
     - The plan added CI time to a CI already over its aim of 30 minutes on 8 cores.
     - Each trim sample takes the codes within three of the procedure's code and codes 0
       and 31, widening only where the zero of the slope falls outside, and a mode's box TC
       only where its code is new.
     - The whole `.ci/run` in a fresh clone of b73479d on 8 cores took 1560 s wall (26 min
       0 s), with 138.3 min of user and 13.9 min of system CPU time. The spec check of
       signoff/trenva.toml took 1236 s of it. The trim samples measured 9 to 11 codes each
       with no widening (windows from codes 6 to 12 up to 10 to 16), with 2880 to 3246
       transient steps and 147 to 289 DC points a sample. The same circuit in a fresh
       clone of c2bdbac, which changed only documents and the checks of the trim data's
       fields, gave the same figures and took 1841 s wall (30 min 41 s) with 176.4 min of user
       and 14.6 min of system CPU time, so the 30-minute aim is met with no margin against
       the spread of the machine.
   * - B4, serious
     - Leaf configurations would simulate the other blocks without their wire loads.
     - Each leaf's own row comes from a bench of that block alone, and the whole circuit stays
       in the models configuration with all three leaves extracted.
     - Not covered. The OTA and the start-up branch are not drawn yet, and there are no leaf
       configurations. The finding belongs to the drawn macro.
   * - B5, minor
     - The finer trim moves more than the segments. M7C must grow with the base, or vrc sits
       about 28 mV above vref, and a base of 32 gives exactly 9 ppm/°C.
     - A base of 36 units under the 31 segments of each of M6 and M7, M3 and M5 of 239 and 247
       units at a whole I_P, M6 at 3 I_P and M7 at 2 I_P, and M7C of 28 units, which holds
       vrc 6 mV below vref at the zero slope.
     - Trim bench, extracted run of b73479d, step at the zero-slope code (trim.step_ppm, at
       most 9 ppm/°C): 7.99 at tt, 7.59 at ss_cold and 8.37 at ff_hot. The slopes at codes
       16, 0 and 31 are −32.5, +102.8 and −136.9 ppm/°C at tt, −9.1, +123.8 and −111.7 at
       ss_cold and −54.4, +83.8 and −161.0 at ff_hot, and the trimmed TC is 4.79, 3.71 and
       7.15 ppm/°C. The crossings give −37.25, +106.1 and −148.5 at sf with step 8.45 and TC
       7.83, and −31.2, +97.1 and −129.8 at fs with step 7.57 and TC 5.04. Over the 30
       samples the slope at code 16 runs from −67.0 (sample 6) to −29.1 ppm/°C, the step
       from 7.65 to 8.91 ppm/°C and the trimmed TC from 4.38 to 19.24 ppm/°C (sample 6,
       above the aim of 12). The slope at code 16 is negative in every run, so the zero of
       the slope lies towards code 0, and it uses at most 52 % of the reach from code 16 to
       code 0 (sample 6, slope16/(slope16 − slope0)). That leaves 48 % of the range spare
       against the 30 % asked, and at least 61 % at the corners and crossings (ff_hot).
       Core area 20,662 µm² (signoff/core.toml, at most 25,000).

Fourth review: supply dips, noise and the spread of curvature
-------------------------------------------------------------

The fourth review read the plan for supply dips that the core survives, the low-frequency
noise and the spread of curvature under mismatch. Its findings are numbered C1 to C5 of their
own, apart from C1 to C4 of the second review. C4 and C5 are covered by the dip bench of the
models configuration, the supply record and the time of the whole `.ci/run`, all from the
circuit with the bound under MS. C1 to C3 belong to the noise work, in which M4, P4, the other
PMOS sources and the tails are grown, and which is not built yet. Figures of the dip bench and
of the other benches come from the extracted run of 619135a, the whole `.ci/run` in a fresh
clone of that commit; the record is Start-up with other supply ramps and after a brown-out
(`make startup-supply`) on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 30

   * - Finding
     - Failing case
     - Fix
     - Covered by, with its figure
   * - C1, serious
     - A grown device of another size falls in another model bin. An eightfold M4 drawn as one
       1.41/42.4 µm nfet is 26.6 mV higher in vth0 and 26 mV lower in kt1 than the 0.5/15 unit,
       which moves the slope by about −120 ppm/°C, beyond code 0.
     - Every grown device is a series-parallel array of its present unit at the present W/L.
     - Not covered. No device has been grown yet; the noise work is not built.
   * - C2, serious
     - Growing MR1 with M4 adds about 2.8 pF on vrc and slows the start-up past its limit.
     - MR1 stays as it is, and M4 keeps MR1's unit.
     - Not covered. MR1 and M4 are unchanged so far, because the noise work is not built.
       The startup bench of the extracted run of 619135a settles within 1880 µs of the
       supply reaching 1.5 V (ss_cold, 0 °C), against 1392 µs in the run of b73479d, because
       the bound under MS holds MS back while g4 is low.
   * - C3, serious
     - The area budget did not close once the small devices are grown and the OTA and the
       start-up branch are drawn.
     - MR1 is kept, the start-up branch is counted at 2,600 µm² or more, and the MIMs sit over
       their blocks' transistor rows.
     - Not covered. The devices are not grown and the OTA and the start-up branch are not
       drawn. The core with the bound under MS is 21,157 µm² (signoff/core.toml, at most
       25,000).
   * - C4, serious
     - A clamp on pg or ctl that acts within the 10 % follows the same subthreshold slope and
       draws tens of nanoamperes in regulation.
     - The current of MS is bounded: two M4 units with their gates on g4 in series under MS
       (MB in cells/bmult.spice), in triode in regulation, carrying only the current of MS.
       The bound rises with g4 as the core recovers, so it limits the peak but does not hold
       it within 10 % (Design failures, section VREF far above its value after a supply dip
       that the core survives).
     - dip_overshoot and dip_settle_supply (dip bench, 1 ms to 0.7, 0.9 and 1.1 V, 0 and
       70 °C), extracted run of 619135a: the worst peak is 26.9 % at tt (0.7 V, 70 °C),
       31.6 % at ss_cold (1.1 V, 0 °C) and 31.9 % at ff_hot (0.7 V, 70 °C) against 10 %, and
       the settling is at most 544 µs at tt and 406 µs at ff_hot; at ss_cold a dip to 0.9 V at
       0 °C leaves the core at 4.4 nA and does not settle. Both rows stand in signoff/pending.
       The recorded case of 300 µs to 0.7 V at tt gives 10.6 and 10.8 % at 0 and 70 °C,
       against 66 % before the bound. The other rows stay met: supply current at code 0
       173.6 nA at tt, phase margin 83.3 to 86.2°, line 0.035 to 0.044 %/V, PSRR at 100 Hz
       64.1 to 66.2 dB, start-up within 1880 µs of the supply reaching 1.5 V with one release,
       at most 1.21 % overshoot and at most 0.390 nA after release.
   * - C5, serious
     - The dip record missed the recorded failing case of 300 µs to 0.7 V, depths below 0.3 V
       were taken as met from 1 ms dips only, and six runs of an 8 ms brown-out deck would
       have added 25 to 30 CPU minutes to a CI already at 33 minutes.
     - The record dips to 0, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3 and 1.4 V for 100 µs, 300 µs and
       1 ms at the three corners at 0 and 70 °C. The dip bench of CI starts from the regulated
       operating point and stops 2.56 ms after the return. The benches that began with a
       power-up now start from an operating point by Newton with node sets, the supply bench
       powers up one die for both of its figures, and pytest runs beside the two sign-off runs.
     - Supply record (`make startup-supply`) on the circuit with the bound: all 144 dips run,
       17 peak above 10 % (worst 31.9 %, ff_hot, 1 ms to 0.7 V, 70 °C) and one does not
       settle (ss_cold, 1 ms to 0.9 V, 0 °C), each listed in the record. The whole `.ci/run` in a fresh clone of 619135a took 2226 s (37 min 6 s)
       on 8 cores with 202.9 min of user and 19.8 min of system CPU time, over the aim of
       30 minutes; a record and the datasheet's curves ran beside it for its first 8
       minutes. The spec group of signoff/trenva.toml took 2035 s.
