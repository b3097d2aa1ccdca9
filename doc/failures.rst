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
nulling stack is six MR1 units (about 10 MOhm at typical). The loop bench gives 83 to 103
degrees over the three corners and codes 0, 16 and 31.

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
supply currents from picoamperes to microamperes. The AC benches set node guesses on pg, ctl,
na and nb only (guesses on vref and vrc made the AC operating point fail at code 0) and
reject any solution whose OTA inputs differ by more than 20 mV.
