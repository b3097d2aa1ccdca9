Design failures
===============

Each entry gives what failed in simulation, the cause, and the fix. All were seen on the
schematic in ngspice with the SKY130 typical models unless a corner is named.

Start-up collapse with MR1 driven from the loaded output
---------------------------------------------------------

With the gate of MR1 on vref, the start-up injector pushed the core current far above I_P
while vref was still low on its 10 pF load. MR1 could not carry that current, nb went to the
supply, and when the injector let go the OTA drove ctl to ground. The core then sat below
1 nA, where the OTA tail is only picoamperes and recovery took tens of milliseconds. The gate
line of MR1 (vrc) is now an unloaded copy of the M7 branch (M7C, 20 units at code 10, sharing
s2 with a third tail unit), so MR1 conducts as soon as the core does.

Relaxation oscillation of the regulation loop
---------------------------------------------

With a 0.8 pF Miller capacitor and an OTA tail of one I_P, the loop gain flattened near 0 dB
above 10 kHz and crossed it again near 100 kHz with the phase past -200 degrees. The right
half-plane zero of the Miller path is set by the OTA transconductance, which was below that of
MS. The OTA tail is now four I_P, the Miller capacitor is 2.45 pF (35 um square), and the
nulling stack is six MR1 units (about 10 MOhm at typical). The loop bench of the whole
sign-off run gives 95 to 113 degrees over the three corners and codes 0, 16 and 31.

Nulling device cut off with its gate on vref
--------------------------------------------

The nulling nfet sits between ctl and nb, both near 0.46 V, so with its gate on vref it is
0.2 V below threshold with body effect. A DC run at typical gave 4e11 Ohm for the six-unit
stack, against 1.05e7 Ohm with the gate line gn. gn is made by a diode stack of four MR1 units
on a copy of M1 fed with I_P, so the stack keeps the overdrive of MR1 and tracks it over
temperature (1.26 times MR1 at 0 and at 27 C).

Line sensitivity of 2 %/V from the drains of M3 and M5
------------------------------------------------------

M3 and M5 run at about 60 pA per unit with their drains on vdd. Their subthreshold current
follows the drain voltage, and MR1 on the vref copy amplifies the effect, so vref moved
2.3 mV from 1.8 to 1.95 V. Doubling or tripling their length changed nothing. A run with the
two drains on a separate fixed supply moved vref by 0.08 mV. Cascodes M3C and M5C, with their
gates on gn, now hold the drains near 0.7 V, and the line bench gives 0.03 %/V at typical.

Pull-up bin rejected at the slow corner
---------------------------------------

The 0.45/20 um pfet of the start-up pull-up falls in a model bin whose Pclm turns negative at
the ss corner. BSIM4 stops with a fatal parameter error, the operating point is not computed,
and a later measure read stale vectors. Devices of that bin are avoided.

Operating point in a low-current state
--------------------------------------

Plain `op` runs without help landed in states with the OTA inputs 0.1 to 0.3 V apart and
supply currents from picoamperes to microamperes. Node guesses on pg, ctl, na and nb fixed
typical, but at ss_cold and code 31 the loop bench still found a point with vref at 0.39 V;
a transient started from that point went back to regulation, so it is no real state of the
circuit. The loop and PSRR benches now take the operating point at the end of a 6 ms
transient from zero with the supply applied (`optran 0 0 0 1u 6m 0`, no Newton, gmin or
source stepping first). With the old node guesses kept, that transient began from them and
ended at vref 1.31 V and 17 uA at ss_cold; without them it ends at 0.7312 V (code 16) and
0.6895 V (code 31), the values of the trim sweep. Every AC bench still rejects a solution
whose OTA inputs differ by more than 20 mV or whose supply current is below 60 nA. The
sign-off notes for both benches that their operating point came from the transient.

Trim sweep at the default tolerance
-----------------------------------

The code steps of the trim are tens of microvolts and the temperature slope after trim is a
few microvolts per degree, below ngspice's default reltol of 1e-3: VREF points of one sweep
differed by up to 36 uV from a run with tight tolerance. With reltol 1e-6, Newton ran out
of iterations at single points, fell to gmin stepping and landed in the zero-current state.
The sweep uses reltol 1e-5 and vntol 10 nV, and allows 1000 Newton iterations a point.

DC sweep off its solution after gmin stepping
---------------------------------------------

At ss_cold a mismatch-free sweep at code 1, run twice from the same deck, gave VREF values
that agreed to 1 uV up to 31 C and differed by 1.28 to 1.39 mV from 32 to 70 C. The run
under the kit's compatibility mode (ngbehavior hsa, as the sign-off sets it) had needed gmin
stepping at its first point and source stepping at 32 C, and went on along the lower branch
with the same supply current and OTA inputs 0.17 mV apart. A 10 ms transient of the same die
at 50 C settles at 816.088 mV in both modes, the value of the run that needed no stepping,
and a 1e12 Ohm shunt on every node moves VREF by 1.2 mV, so the lower branch is the
solver's leftover conductance, not a state of the circuit. The stepping was set off by node
guesses taken at code 0 for a sweep that began at code 1. Every sweep of the trim bench now
begins at code 0 from the settled state of the same die at that point (a 1 ms transient from
the mismatch-free state for a die with mismatch), and a run whose log shows any gmin or
source stepping fails.

Trim sweep of a die with mismatch across changes of code
--------------------------------------------------------

The die sweep ran temperature inside and code outside, so each new code began with a jump
from 70 to 0 C. At the three corners it ran clean, but in a whole sign-off run 29 of the
30 mismatch samples at tt needed gmin stepping in it (in 21 of them dynamic stepping failed
and true gmin or source stepping followed), and the bench rejected them. A clean single-code
sweep of sample 1 agreed with its stepped sweep to 2.6 uV where only dynamic gmin stepping
had run, so only the later stages of stepping leave the sweep off its solution.

A second bench measured the die by sweeps that never cross such a jump: all codes at 0, 27
and 70 C, each temperature from the die settled there by a 1 ms transient, and the
procedure's code over 0 to 70 C from the die settled at that code. Sample 9 ran clean with
it outside the sign-off (tc 10.9 ppm/C, residual 0.43 LSB), but in the next whole run the
code sweeps at 27 C fell into the zero-current state at codes 3 to 7 in 9 samples, four
settling transients ended at 25 to 52 nA, and the tt corner itself failed. That bench was
withdrawn.

The bench now changes the code only in transients of the die, by pin edges through the
10 kOhm source resistance, and takes its values from DC points at a fixed code started at
the end of each hold (see the entries below). With the rewritten cells the first bench also
failed at ss_cold with gmin stepping in its die sweep. The new one runs all 30 samples and
the three corners with no stepping, on the schematic (`signoff sim ... trim`) and on the
extracted core (the clean-clone run of `.ci/run`).

DC continuation of the trim pins
--------------------------------

A DC walk of the pin voltages in quarter steps fell into the zero-current state (vref 47 mV)
whenever a pin sat near 0.9 V, and came back at full level. With one bit jumping straight to
full level the walk did the same at 70 C and needed gmin stepping at 0 C. At mid-rail inputs
both gate switches of a segment are half on, so the regulated state is not reached and Newton
lands in the zero-current state, while a real edge passes mid-rail in nanoseconds. Codes now
change only in transients, and each DC point starts from the state at the end of a 200 us
hold, where it converges in 6 to 7 iterations.

DC points started from the top-level nets alone
-----------------------------------------------

Node sets on vref, na, nb, ctl, pg, vrc, gn and g4 alone failed Newton and fell to gmin
stepping, with the supply current at 0.2 nA. The source node of M7 (s2) has to be given as
well. The bench passes the whole node state of the same netlist from the raw file, by the
names that ngspice lists, so that it names no net inside the core and runs unchanged on the
extracted netlist.

Settling transient of a mismatch sample from a dead supply
----------------------------------------------------------

Samples 25 and 29 of a whole run ended their settling transient at 49.4 and 46.7 nA. The
transient started with uic from the mismatch-free state while the supply's PWL sat at 0 V,
and the body nodes started at 0 V, so the start of the run was itself a false state. The
supply is now a DC source from t = 0 and the transient starts from ``.ic`` on every node,
without uic. Both samples give figures (5.42 and 7.74 ppm/C).

Trapezoidal ringing in the transient check
------------------------------------------

In sample 20 the settled vref alternated by 1.9 uV from point to point at 50 us steps, and
the drift check of the settled transient failed. The check transient uses gear integration,
which settles to 0.002 uV in the same number of steps.

Newton tolerance of the DC points
---------------------------------

At reltol 1e-5 a DC point stopped 0.73 uV short of its solution, a tenth of the 10 uV that
the check allows. The DC points and the check run at reltol 1e-6 and vntol 1 nV.

Trim sweeps with the start-up branch at ff_hot
----------------------------------------------

At ff_hot the mismatch-free sweep from the settled state still needed gmin stepping at
several points. Runs with one part of the start-up branch left out showed the cause: without
the injector, or without the guard under the sensor, or without the branch, the same sweep
ran with no stepping, while a clamp left out or an injector moved to a source follower from
vdd did not help. In regulation the branch only leaks into ctl through the injector; the
sweeps without it and with it (guard left out) differ by at most 7.3 uV in VREF over 0 to
70 C. The trim sweeps therefore hold the core and the OTA only, the power-up and settling
transients hold the whole circuit, and the start-up branch keeps its own bench.

OTA tail out of saturation at ss_cold
-------------------------------------

At ss_cold the PMOS pair, as 4/3 um devices at 20 nA a side, needed 0.95 V from source to gate
with its inputs at 0.51 V, so the common source sat at 1.467 V and the tail had 33 mV across
it at a 1.5 V supply. The loop still regulated, but the OTA was a starved amplifier, and DC
sweeps of the trim bench fell out of Newton after each change of code and landed in states
of 3 to 11 uA. Each side of the pair is now eight 5/1 um units (W/L of 40 against 1.3),
which puts the common source at 1.300 V and leaves the tail 200 mV (power-up transient at
ss_cold, code 0). The same 11-code sweep, run outside the kit's compatibility mode, then
had no failed point.

Power-up transient with coarse steps
------------------------------------

The trim bench takes its node guesses from a 6 ms power-up transient. With steps of up to
20 us the transient at ss_cold and code 0 ended with vref at 1.31 V, pg at 0.16 V and
11 uA of supply current, the OTA pair cut off by inputs above its range. The same run with
steps of up to 2 us settles at 0.8146 V within 4 ms and stays there to 20 ms, so the state
is an artefact of the time step, not of the circuit. The bench limits the step to 2 us and
rejects a power-up that ends outside 60 nA to 1 uA.

Start-up release with charge left on the MR1 gate line
------------------------------------------------------

The first sensor, a copy of MR1 with its gate on the unloaded line vrc, let the injector go
as soon as vrc had been charged, whether or not the core was conducting; the injector
could then release into the zero-current state. A guard of two tail units on g4 now sits
under the sensor stack, so the sensor pulls sense down only while the tail line, and so the
core, carries current. Without a limit the injector also lifted ctl well above its
regulated level while the core was still slow; a clamp of two diode-connected nfets holds
sense near two gate voltages. The startup bench of the whole sign-off run gives 0.9 to
3.0 ms at the three corners at 0 and 70 C.

Start-up overshoot at ss_cold and 0 C
-------------------------------------

With a 1/1 um injector, vref peaked at 1102 mV against its final 731 mV and the injector
released twice. The injector let the charge held on the pull-up stack (forty long pfets with
their gates on vss) reach ctl within a few microseconds, so ctl rose to 0.85 V against its
regulated 0.50 V, pg fell to 0.1 V, and about 13.5 uA charged vref to 1.04 V. The core then
sat near 10 nA with nb low for about 300 us until a second injection. The injector is now two
1/15 um nfets in series, which bound that charge. On the schematic the peak is 733 mV with one
release and settling in 292 us. The slowest case, ss_cold at 70 C, went from 2967 to 3413 us,
and the supply current at tt stays at 220 nA. Two other injectors were tried on the way: one
0.5/15 um device (803 mV, one release, 3426 us at 70 C) and two 0.5/15 um devices in series
(750 mV, one release, 3687 us). The supply current still peaks near 14.6 uA for a few
microseconds at ss_cold and 0 C, while nb swings to the supply with vrc still near 0 V. The
cause of that rise of ctl is not established.

Supply sweep of the model bench in gmin stepping
------------------------------------------------

The first model bench took its two supply points from a DC sweep of the supply source in
steps of 50 mV, started at the settled state at code 16 and 27 C. Newton failed between
points and ngspice fell to gmin and source stepping and then to a transient operating point,
which voids the run. A 200 pA load step from the same state converged at every point. The
supply points now come from one transient of the same die with the supply ramped to 1.5 V
and to 1.95 V over 0.5 ms each and held for 2 ms, read at the end of each hold, where vref
must move less than 2 uV over the last 0.6 ms. That gives 0.227 mV/V at tt (model bench, `signoff sim`, extracted core), which agrees with
the line bench (0.032 %/V at 712 mV).

Start-up branch missing from the model's supply current
-------------------------------------------------------

The trim decks hold the core and the OTA only (trim sweeps with the start-up branch, above),
so the first supply-current fit of the model read 140.9 nA at code 16 and tt, against
161.5 nA in the supply bench of the whole macro. The difference is the pull-up stack of the
start-up branch, which stays on in regulation. The model bench now holds the start-up branch
alone at the regulated levels of ctl, vrc and g4 at 0, 27 and 70 C and adds its current to
every point before the fit: 20.6 nA at tt, 7.9 nA at ss_cold and 30.4 nA at ff_hot (model
bench, `signoff sim` at each corner, start-up branch as schematic).

DC sweeps of the whole macro with the injector's middle node floating
---------------------------------------------------------------------

The first curves bench swept the whole macro on the extracted core, start-up branch included. A supply sweep at tt
and code 0 fell into gmin stepping below about 1.65 V, and a temperature sweep at ff_hot and
code 27 near 36 °C and at 70 °C. In regulation both injector devices are off, so the node j1
between them is held only by junction leakage. The same sweeps ran clean with the injector
devices left out, or without the sign-off's ngspice compatibility setting (ngbehavior=hsa).
This is the likely cause of the stepping noted above for the trim sweeps at ff_hot. The curves
bench reads VREF from the core and the OTA alone, as the trim bench does, and takes the supply
current from held transients of the whole macro, whose VREF agrees with the DC points to
0.23 uV. The injector is unchanged, because the node does no harm in a transient.

DC point straight from the end of the power-up at ss_cold
---------------------------------------------------------

A DC point of the curves bench started from the state at the end of the 2.5 ms power-up fell
into gmin stepping at ss_cold, because vref is still charging its 10 pF then. The bench now
holds the die 2 ms at mid code before its first DC point, as the trim bench does.

Procedure's code at tt moved by one more fit code
-------------------------------------------------

With code 16 added to the 11 fit codes of the trim bench's coefficient fit, g·η went from
298.27 to 298.58 µV/°C and u from 0.0857 to 0.0855, and the procedure's code at tt moved from
11 to 12 (trim bench, `signoff sim` at tt with no samples, extracted core). The
mismatch-free die at tt has the zero of its slope 0.493 LSB from code 12, almost halfway
between codes 11 and 12, so a small change of the fit data can move its code. The fit stays on
the 11 fit codes. The bench leaves them as the table that `trenva-trim fit` reads, which gives
exactly the bench's own coefficients, and leaves code 16 in a table of its own for the
one-temperature line.

Trim bench in the zero-current state without signoff's settings
---------------------------------------------------------------

Run by hand on the header and netlist of a `signoff sim` run folder (sample 1 at tt, extracted
core), but without the .spiceinit that signoff writes there, the trim bench stopped at its
first mismatch-free DC point (code 16, 0 °C) with 0.8 nA, the zero-current state, and its
regulation check failed the run. The .spiceinit sets ngspice's compatibility mode
(ngbehavior=hsa) among other options.
With it in place the same run gives the figures of the signoff run to the last digit. Hand
runs of the bench, such as the timing of one sample, use signoff's .spiceinit.

Start-up pull-up switched off at the top of its stack
-----------------------------------------------------

The start-up branch that lets go first opened its pull-up at the top of the stack of forty
0.75/20 um pfets. The stack then discharged through its gates-on-vss devices into sense,
and each of its forty nodes sat near 0 V against the n-well on vdd. The branch drew 85 pA
after release at tt and 0 C, 61 pA of it through the stack's junctions (operating point from
the settled state of a power-up transient, schematic of the first core). With the switch at
the foot of the stack (XPUS) the stack nodes rise to vdd and the branch drew 26 pA at tt and
0 C and 41 pA at ff_hot.

Dead-core detector slower than the supply ramp at ss_cold
---------------------------------------------------------

With a 1.5/5 um detector on pg and one mirror unit, the latch node released was lifted with
the supply during the 50 us ramp at ss_cold and 0 C and came back down only 130 us later, so
the core was started at full supply instead of during the ramp. The detector is now a 3/1 um
device and the mirror has eight units, and released is low again by the end of the ramp
(transient of the whole macro, schematic of the first core).

Follower injector lifting ctl above its regulated level
-------------------------------------------------------

The follower from vdd held ctl one gate voltage below sense. While the OTA's tail was still
off it carried almost no current, so at ss_cold and 0 C ctl rose to 0.57 V against its
regulated 0.50 V. pg fell, nb ran to the supply with vrc still low, and through the Miller
capacitor ctl rose to 0.84 V. The supply current reached 12 uA and vref peaked at 1.22 to
1.31 V (67 to 79 %). A second follower that lifted vrc from sense did not stop it and let
the sensor release the injector twice at tt and 0 C, so it was taken out. XLIM, a copy of the
lower clamp diode, now loads ctl, so that ctl stays below cl whatever the OTA does and ms
carries at most about three times the pull-up current. The lower clamp diode is three times
longer than ms for the same reason. Peaks are now within 0.02 % of the final vref at the
three corners (startup bench, schematic of the finer-trim core).

Restart transient that depended on the time step
------------------------------------------------

After a dip of the supply to 0.7 V at ss_cold and 0 C the restart peaked at 1.31 V with the
startup bench's 2 us steps and at 0.750 and 0.752 V with 1 and 0.5 us steps. The latch lifted
sense from 0.34 to 1.04 V in 6 us, faster than 2 us steps resolve. XCAP, about 0.25 pF of gate
on sense, slows the rise to tens of microseconds, and the same restart then peaks at 0.759 V
with 2 us steps and 0.762 V with 1 us steps (transients of the whole macro, schematic of the
first core).

Catch-up stopped short of vrc
-----------------------------

The first catch-up comparator had four vref units against one vrc unit, so it let go with
vref about nVT ln 4 (50 to 60 mV) below vrc. The core's current depends on vref through the
shared source s2, so it stayed low while vref waited there, and settling at ss_cold and 70 C
took 1.51 ms after the supply reached 1.5 V. With one unit on each side the comparator lets
go as vref meets vrc, and the same case took 1.30 ms (schematic of the first core). The 4.9 %
that the finer-trim core then showed at code 31 was not overshoot but a second state (next
entry but two, "Power-up held in a second state at the top trim codes").

Slow release counted twice
--------------------------

At ss_passives_low and 70 C sense fell slowly through the level where the follower lets go,
and the ripple of the regulating loop on ctl took the drive sense - ctl through 0.1 V three
times, which the startup bench counted as two releases. The bench now counts a fall below
0.1 V only after the drive has been back above 0.3 V.

Operating point of the psrr and loop benches by Newton alone
------------------------------------------------------------

With every node of the start-up branch on a dc path the zero-current state is no solution,
but Newton alone still failed from zero (more than 500 iterations, then ngspice's transient
fallback). Node sets on the lines of the core, the OTA's inner nodes and the branch's latches
(released, catching, caught, sense) let it converge in 25 to 32 iterations at the three
corners. At ss_cold and code 0 the first guesses (pg at vdd - 0.9 V, vref and vrc at 0.74 V)
failed; pg at vdd - 0.93 V and vref and vrc at 0.75 V converge at codes 0, 16 and 31 at the
three corners and at every crossing of the psrr bench. The decks allow no gmin or source
stepping, so a point that Newton misses falls to the transient fallback, whose 10 us from zero
leave the core off and fail the current check.

Core that fades below 1.45 V on a slow supply ramp
--------------------------------------------------

With a 5 ms ramp at tt and 0 C on the first core, the branch started the core at 1.28 V. The
OTA's tail had no headroom there, so the core faded, the latch armed again and the branch
released a second time at 1.43 V. vref settled 34 us after the supply reached 1.5 V with 6 %
overshoot. An NMOS on g4 that cleared the detector's node kept the latch released, but the
faded core then recovered alone only 4.3 ms after the supply reached 1.5 V, so it was taken
out. On the finer-trim core the same ramp releases once at every corner.

Supply dips that leave the core half alive
------------------------------------------

A dip to 0.45 V for 1 ms at ss_cold and 0 C leaves vref, vrc and g4 near 0.4 to 0.5 V with
the core drawing a few nanoamperes. pg - g4 is then only about 0.3 V, the dead-core detector
turns on weakly, and the latch arms again about 1.2 ms after the supply has returned, so vref
settles 2.27 ms after the supply reached 1.5 V (transient of the whole macro, schematic of the
finer-trim core). Dips to 0 and 0.3 V, where the core dies at every corner, settle within
1.55 ms. Dips to 0.7 V for 300 us, which the core survives at 70 C, overshoot by 48 to 58 %
at tt, ss_cold and ff_hot (first core, 2 us steps) and by 56 % at tt on the finer-trim core
(1 us steps), with this branch and with the one before it alike: during the dip the OTA drives
ctl to 0.66 V, and the returning supply finds pg near 0 V. That is not a start-up event and is
not changed here.

Junction leakage of the pairs at 0.4 I_P
----------------------------------------

The first cut of the finer trim step ran M3 and M5 at about 0.4 I_P against a base of 36 units
under M6 and M7, so the pair devices carried 20 to 30 pA a unit. The junction leakage of the
diffusions on s1, s2, g6, vref and vrc adds to the currents of M3 and M5 and bent vref down
towards 70 C: the best code at typical had a box TC of 20 ppm/C from curvature alone with a
whole diffusion region on every unit, 8.4 ppm/C with the half regions that the shared
diffusions of the arrays give, and 2.8 ppm/C with no junctions at all. Row-end dummies with
both diffusions on g4 cancelled it (the same leakage there takes current from M4 and so from
the tails), but Magic's extraction gives each such dummy its drain area and one of them the
area of the whole node, so the simulated junction was 1.5 times the drawn one. That design was
dropped for mismatch (below). With M3 and M5 at a whole I_P the leakage no longer dominates,
the curvature of the extracted core is 3.6 to 5.6 ppm/C at the three corners, and the pair
units of the schematic carry the half regions of the drawn arrays.

M3 and M5 at 0.4 I_P under mismatch
-----------------------------------

The current of M3 is the difference of its tail (three units at I_P) and the sources of M6
(2.58 I_P), so at 0.42 I_P the mismatch of the tail and PMOS units reached it seven times
amplified. In the 30 samples of the trim bench on the extracted core the level spread from 690
to 831 mV, and in sample 27 M3 lost five sixths of its current: g6 stood 63 mV further above g4
than in the mismatch-free die, the slope at code 16 was -304 ppm/C, beyond the reach of code 0,
and the sample gave 161.7 ppm/C and 17.2 LSB, failing both mismatch rows. M3 and M5 now carry a
whole I_P out of tails of four units. The ratio of the branch currents comes from M6 at 3 I_P
and M7 at 2 I_P (about 6.6), and the rest from M3 and M5 of 239 and 247 units, which puts the
amplification near that of the first circuit.

Start-up slowed by the copy of M7 and the larger pairs
------------------------------------------------------

Two intermediate cuts started too slowly at ss_cold for the trim bench, whose power-up ends at
2.5 ms at 27 C before the start-up branch is left out. With M7C fed by a series pair of PMOS
units at 0.58 I_P, every unit of vrc had 2.4 times less charging current than before: the
extracted core still drew 20 nA with vref at 0.20 V at 2.5 ms and then fell to the
zero-current state, and the startup bench gave 4507 us at ss_cold and 70 C. With M3 and M5 of
about 300 units fed from two-unit sources, g4 and g6 reached 0.08 V at 0.2 ms against 0.5 V in
the first circuit, and the schematic failed the same way. M7C now takes a whole I_P into 28
units, g6 is fed by three units and the pairs hold 239 and 247 units. The startup bench on the
schematic gives 537 and 2586 us at ss_cold (0 and 70 C) and 1341 and 1632 us at typical.

Start-up overshoot from the lagging tail gate line
--------------------------------------------------

With the start-up branch that lets go on the final core (M3 and M5 of 239 and 247 units), the
startup bench on the extracted core gave 12.0 % overshoot at tt and 0 C, 12.3 % at ff_hot and
0 C and 9.2 % at ss_cold and 0 C, with two releases at four of the six points. g4 carries the
gates of M3 and of the tails, about 7 pF, and P4 charged it 60 to 80 us behind the injected
current: the tails could not sink the overdriven current of P7, vref ran past its final level
at 2.6 mV/us, vrc followed it through s2, and the catch-up chased vrc. Bounding ctl lower (two
and four copies of the clamp diode on ctl) changed the overshoot by less than 2 %. A follower
of the injector's size from sense into g4 held g4 above the core's own level, and at ff_hot
and 0 C the die stayed in a 664 mV state. A follower of a tenth of that w/l lifts g4 to about
75 mV below the clamp while the injector works: the same bench gives at most 0.34 % overshoot
and one release at every point, and the supply-to-settled time grows to 938 to 1448 us.

Operating point of the power-up at zero supply
----------------------------------------------

The trim bench's power-up begins with an operating point at vdd = 0 with the trim pins
already at their levels. Newton needs 30 to 130 iterations there, and the count changes with
any detail of the netlist: two dummies more or fewer on g4 moved it from 63 to 128. Above 100
ngspice falls to dynamic gmin stepping, which voids the run. An intermediate cut with two
series pairs of PMOS units failed so at fs with 1.5 V for every dummy count tried, and at
ss_cold for one. The finer-trim core needed 32 to 62 iterations at tt, ss_cold, ff_hot and at
sf and fs with 1.5 V, but the weak follower that the start-up branch then gained on g4 pushed
ff_hot over 100 again, and the whole sign-off run lost the trim, model and yield benches
there. The trim pins of the power-up now ramp with the supply, as pins tied to vdd do, so the
operating point at zero supply is the all-zero state; the trim and model benches at tt,
ss_cold and ff_hot then ran through.

A mode's box TC at the mid code
-------------------------------

In the whole sign-off run, sample 6 of the trim bench at tt ended with "no dc point at code 16,
1 °C", and the mismatch rows had no figure. One of the codes whose box TC the bench prints
(the procedure's, the shipped coefficients', the default or the one-temperature code) was 16
there, the code of the tester readings, which the bench had read at 0, 27 and 70 °C only; a code that it
already held at 70 °C was not swept again, so its box TC had no 1 °C points. The bench now
sweeps every code whose box TC it prints from 0 to 70 °C in 1 °C steps where it holds only the
ends, from the state that the code holds at 0 °C.

Core left half alive by a dip to 0.45 V
---------------------------------------

`make startup-supply` dips the supply for 1 ms to 0.45 V as well as to 0 and 0.3 V. At
ss_cold and 0 °C the core does not die in the dip: vref, vrc and g4 sink to about 0.43, 0.49
and 0.41 V while pg follows the supply. When the supply came back, the latch node, which had
fallen with the supply, was pulled up again by the quarter copy of I_P within 160 us. The
pull-up stack needs about 80 us more than that to lift sense at ss_cold and 0 °C, so the
injector never fired. pg - g4 stayed near 0.37 V, below the threshold of the dead-core
detector, and the core stayed at 5.4 nA with vref at 518 mV 4 ms after the return (the
record's run; a rerun of the same deck with more vectors saved came back after about 2.5 ms,
so the outcome hung on a race of leakage-level currents). Every other corner and temperature
recovered within 1137 us of the supply reaching 1.5 V after the same dip.

Two changes, tried on this dip with the schematic of the branch, were dropped. A guard line
from a copy of I_P into one M4 unit, switched off by the latch, with a long nfet that holds
sense low once released, still left sense below 30 mV: the copy's node kept 0.3 V from before
the dip, and the OTA's first kick of the core gave it current. Adding 1 to 2 pF of nfet gate
capacitance on the latch node did little, because the gate capacitance of an nfet near 0.5 V
is that of depletion. A 1 pF MIM capacitor from the latch node to vss holds the node where the
dip left it for as long as the weak copy of a half-alive core needs to charge it, so the
pull-up lifts sense and the injector restarts the core: the same deck then settles 1241 us
after the return with one release and 0.56 % overshoot, and in the extracted run of b73479d
the startup bench at the three corners settles within 1392 us of the supply reaching 1.5 V. In a normal power-up the
capacitor only keeps the pull-up on for up to a millisecond longer.

VREF far above its value after a supply dip that the core survives
------------------------------------------------------------------

A dip of vdd to 0.7 V for 300 µs at tt and 70 °C sent vref to 1.20 V, 66 % above its
regulated 0.724 V (dip bench, extracted core). During the dip nb falls to about 0.14 V while
na stays near 0.32 V, so the OTA drives ctl to its top (0.65 V). On the return the tail node
of the OTA jumps with the supply and lifts ctl by a further 0.3 V through the drain junctions
of the pair, MS pulls pg far down, and every PMOS source conducts many times I_P until the
OTA brings ctl back through its Miller capacitor, some 100 µs later. Dips to about 1.1 V do
the same during the dip itself: the fast falling edge leaves the OTA's tail without headroom,
nb runs to the supply and the Miller capacitor lifts ctl, while a slow ramp down to 1.1 V keeps
vref within 1.3 % (schematic, 10 ms ramp).

The fix in the circuit is a bound on the current of MS: two M4 units with their gates on g4
in series under MS (MB in cells/bmult.spice), in triode in regulation, which hold MS to twice
the current of one M4 unit at the present g4. On the extracted core the recorded case at tt
now peaks at 10.6 % at 0 °C and 10.8 % at 70 °C. The bound is not a hard one, because g4 is
charged by P4 at twice the current of MPD: the bound rises with the current that it bounds,
by a factor e in about 30 µs near I_P, while ctl needs 60 to 100 µs to come down. Three more
changes were tried on the schematic and dropped, each over the dips to 0.5 to 1.1 V of 300 µs
and 1 ms at the three corners and 0 and 70 °C:

- Three, two and one and a half M4 units (the last as three strings of two) gave 13.1, 13.2
  and 12.8 % at tt, 70 °C, 0.7 V and 300 µs. With two units, over the whole sweep of the
  supply record, the worst was 34.1 % (ss_cold, 0 °C, 1.1 V, 1 ms). A 0.45 pF MIM capacitor
  on ctl against the kick of the OTA's tail node, a catch-up of one copy of I_P instead of
  three, and both together left the worst case at 25 to 29 %.
- A gate of the bound that holds its value through the dip, fed from g4 by an nfet with its
  gate on vrc, kept the peak within 6.3 % at 70 °C at every depth and length. Its hold device
  conducts 0.15 to 0.46 pA at 0 °C (5/0.5 µm, 0.2 V of gate drive), less than the current of
  ngspice's gmin on the node's junctions, so the operating point fell to a state without
  current at 0 °C. A stronger device loses the hold at 70 °C, since its conduction rises about
  80 times from 0 to 70 °C. A copy of I_P/32 into a diode stack with 2.3 pF on the gate of the
  bound, which lags the core by about 300 µs but has a defined operating point, gave 18.7 %.
- A copy of MR1 under MS with its gates on vref bounds MS to a multiple of the β-multiplier's
  own current at the present vref: ten units kept every dip within 6.4 %, but held a second
  operating point at 0 °C (vref 0.62 V at tt), and eight units settled 3.4 ms after a power-up
  at ss_cold and 0 °C (at most 2.5 ms). Four and six units lost the bound (23.8 %) or the
  settling (2.67 ms).

The dip rows of signoff/trenva.toml stay unmet and are listed in signoff/pending with their
best figures.

Core left nearly dead by a dip to 0.9 V at ss_cold
--------------------------------------------------

In the supply record a dip of 1 ms to 0.9 V at ss_cold and 0 °C leaves the macro at 4.9 nA
2.56 ms after the supply has come back, with VREF outside 1 % of its value (dip bench,
extracted core, circuit with the bound under MS). A schematic run of the circuit before the
bound did the same after 300 µs and 1 ms at that depth (0.5 to 0.8 nA at the end of the run).
As with the dip to 0.45 V, pg − g4 stays below the threshold of the dead-core detector, so the
latch is not armed again and the injector does not fire. No fix is built yet; the settling
row of the dip bench stands in signoff/pending.

Power-up held in a second state at the top trim codes
-----------------------------------------------------

A power-up at codes 30 and 31 ended with VREF 4.5 to 6.2 % above the regulated point at the
same code and the start-up branch drawing 18.5 to 27.8 nA, at every corner and at 0 and 70 °C
(startup bench at codes 0, 16, 30 and 31 against its own operating point, extracted core,
signoff sim signoff/trenva.toml startup). The comparator of the catch-up, one unit a side, let
go only once vref passed vrc, and XSETC sets catching again while caught is low. In regulation
vrc lies above vref at the top codes, because M7C of 28 units at I_P copies M7 at 2 I_P near
code 20 (nVT ln(67/56), about 7 mV, at code 31). So the comparator stayed enabled and XCUS held
vref where it balances. The regulated state exists at those codes; only the power-up missed it.
The startup bench had powered up at mid code alone and timed the settling against its own end,
so a held state read as settled.

The vref side of the comparator now has two units against one on vrc, so it lets go once vref
is within nVT ln 2 (about 21 mV at 0 °C) of vrc, below the regulated vref at every code. Every
code from 0 to 31 then ends within 0.02 % of the regulated point with the branch at most
0.56 nA (192 schematic runs at the three corners and both temperature ends), and the extracted
rows at codes 0, 16, 30 and 31 are met. Three units (about 33 mV) gave the same start-up but
left the 1 ms dip to 0.7 V at ss_cold and 0 °C unsettled 2.56 ms after the return, where it had
settled in 2364 µs: the catch-up feeds vref, and through s2 lifts vrc and the core, so ending it
early slowed the recovery of a nearly dead core. With two units that dip settles in 2439 µs.

The two-unit comparator left a slower release at the top codes. While the injector works,
vref and vrc sit 4 to 5 % below their regulated values, and the sensor on vrc lets go of the
injector only as they creep up; the catch-up had pushed vref, and through s2 vrc, up to the
release, and now ended 21 mV earlier. Over the 30 mismatch samples at tt and code 31
(`make startup-mismatch`), sample 10 at 0 °C held the injector on for about 6.5 ms, and sample 1
at 0 °C still drew 31.2 nA in the branch at 5 ms with VREF already at its regulated value. The
next entry gives the cause and the fix.

Power-up slowed by the charge of the Miller capacitor
-----------------------------------------------------

During the supply ramp MR1 is starved, so nb runs to the supply, and the Miller capacitor from
ctl to nb keeps that charge. While nb is above na the OTA sinks its whole tail from ctl against
the injector, which holds the core below its regulated current and vrc below the level where
the sensor lets go. nb then falls only as the imbalance of the multiplier's two branches, a
fraction of a nanoampere, discharges the capacitor. In sample 10 at tt, code 31 and 0 °C the
injector sourced 18 nA into ctl, the OTA sank 13 nA of it, and nb took until 5.7 ms to come
down to na (transient of the record's deck with the branch currents probed). A stronger sensor
(four and two units instead of eight) released sooner, at about 2 and 2.3 ms, but its load on
sense weakened the injection, so it settled too late. Tying nb to na outright through a switch
on sense left the OTA with no input at all, and the same sample then stayed in the injected
state for the whole run.

The fix is one MR1 unit from nb to na with its gate on sense: while the injector works nb
follows na, and the OTA sees the sign of the multiplier's imbalance at once instead of the
stored charge. It is off once sense is at vss. With two such units in series every power-up of the 30 samples
at code 31 and 0 °C settled within 1341 µs of the start of the ramp (`signoff sim
records/startup_mismatch.toml startup --at code=31 --at temp=0`, extracted core), but the first
microseconds of the ramp at ss_cold, 70 °C and codes 30 and 31 then took ngspice about 12 CPU
minutes a run, against about a minute, so one unit is used. With it all 120 runs of
`make startup-mismatch` settle within 1164 µs of the supply reaching 1.5 V (1122 µs at code 31
and 0 °C, where samples 1 and 10 had failed), with the branch at most 0.082 nA.

Regulated operating point not found by Newton at some crossings
---------------------------------------------------------------

The startup bench compares the end of the power-up with the regulated operating point at the
same code, found by Newton alone from node sets. With the fixed guesses of the psrr bench,
Newton ran out of its default 100 iterations or fell to ngspice's transient operating point
(vref near 0.4 V and tens of microamperes, which the bench's checks reject) at 1.5 V and 70 °C
at sf and ff and at fs, 0 °C and codes 30 and 31 (crossings record, extracted core). Guesses
from the end of the power-up failed elsewhere (ss_cold, 70 °C, code 31), and both failed at fs,
1.5 V, 70 °C and code 0, where Newton converged only with 1e13 Ω from every node to ground.
The bench tries the three in turn, with up to 1000 iterations. To keep out the point of the
next entry it first took only a point whose OTA inputs agreed within 1 mV, which is below the
OTA's offset under mismatch, so that the regulated-point row went unmeasured in 58 of the 120
runs of the start-up mismatch record.

Supply rejection and line sensitivity of two crossings read at a point out of regulation
---------------------------------------------------------------------------------------

At sf and ff, 1.5 V and 70 °C (sf_hot and ff_low_supply of the crossings record), Newton from
the psrr bench's guesses landed in a point with the OTA inputs 5.4 and 9.7 mV apart, VREF at
0.721 and 0.732 V and 215 and 206 nA of supply, while a power-up at the same process, supply
and temperature ended at 0.685 and 0.705 V. The psrr and line benches accept a point within
20 mV, so their figures at those two crossings came from that point. The cause was the common
source of the catch-up comparator: with the catch-up off it has only leakage paths, and with no
node set Newton put it at 17 and 9.9 V. From a node set of 0.5 V it settles near 0.53 V, and
the same decks then give 0.6847 and 0.7049 V with the OTA inputs within 6 µV. Every bench with
the branch's node sets now sets that node too, and the startup bench takes a point with the
OTA inputs within 20 mV, as the psrr bench does, and only with the start-up branch below 2 nA,
so that a state that the branch holds cannot stand for the regulated one.
