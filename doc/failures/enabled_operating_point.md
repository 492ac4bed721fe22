# Operating point of the loop bench with everything enabled from DC

## What was seen

After the unit fingers and the stack-source change, the loop bench lost two cases on the schematic at
ss_cold with 30 pF alone. Gmin stepping, source stepping and ngspice's transient fallback all failed, and
a run with a slower supply ramp (optran) ended with the reference current at a thousandth of its value,
which gave a loop gain below 1.

## Cause

The loop bench is the only one that starts with EN_BIAS and EN_DRIVE high at DC. With the level shifters
replaced by ideal switches the same deck converged at once, and removing only the no-VDDD pull-down XM13
of ishp_lvlshift did too. The detector node is driven by the very weak XM11 (l = 100 um), so during gmin
and source stepping it drifts, turns XM13 on and fights the latch. The circuit itself starts from power-down
in every transient bench, so this is a solver hazard of the loop bench rather than a start-up fault.

## Fix

None in the circuit yet. The optran change was withdrawn because its answer was wrong. On the extracted
core, which is what the configuration now simulates, all 30 loop cases converge without any fallback.
If the hazard returns, the detector node needs a stronger defined state, for example a shorter XM11.
