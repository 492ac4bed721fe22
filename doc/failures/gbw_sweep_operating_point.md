# Operating points of the open-loop sweep at the cold corners

## What was seen

With the constant-gm input stage, the model bench (`signoff sim` of the model bench with `--schematic` at
all five corners) stopped at ss_cold, ff_cold and sf_cold with "Transient op failed, timestep too small"
in its open-loop sweep, which is the deck of the gbw bench. Gmin stepping, source stepping and the
transient fallback all failed at some levels, and ngspice then wrote the AC result of the level before.

| Corner | Failed levels | Levels with a wrong state |
|---|---|---|
| ss_cold | 0.35, 0.75, 2.15 and 2.35 V | 1.65 and 1.95 V (no loop gain at 10 kHz) |
| ff_cold | 0.2 to 0.5 V | |
| sf_cold | 0.2 to 0.4 V | |

The gbw bench runs the same deck, and its own run at ss_cold logged the same failures. At tt and ss_hot
every level converged.

## Cause

Not found yet. As in the loop bench, whose enabled operating point has a note of its own, the sweep
starts every level with EN_BIAS and EN_DRIVE high at DC, and ngspice solves each AC operating point anew.
A nodeset of 0 V on the no-VDDD detector nodes of both level shifters still left failed levels at
ss_cold.

## Fix

None yet. The model bench fails at these corners, as it must, because it stops on any ngspice error.
