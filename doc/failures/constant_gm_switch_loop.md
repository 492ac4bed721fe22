# Constant-gm switches that feed each other

## What was seen

The first constant-gm stage used the usual arrangement: each tail switch fed its pair's tail, through a
mirror, into the source node of the other pair (XMSWP into SN, XMSWN into SP). With mirror ratios of 1.5
and 2, chosen for the pairs' moderate inversion, operating points at ss_cold (2.7 V) failed near the top
of the input range, and the transient fallback ended with OUT stuck high. At ss_cold the two switch
transitions both fall inside the 0.25 V where both pairs conduct, so both switches are partly on at once.

## Cause

A current injected into SN can be taken again by the N switch, whose source is SN, and sent back to SP,
where the P switch can take it once more. The two switches and their mirrors form a loop with a gain of
the product of the ratios times the share each switch takes. With ratios of 1.5 and 2 and both switches
half on, that product is near 1, so the circuit has a second, latched state with large circulating
currents.

## Fix

Each mirror feeds a boost section of the other pair (XMNB1/2 on SNB, XMPB1/2 on SPB) that has no switch
on its source, so no loop can form. Each section runs at its main pair's current density (0.75 times the
N pair, 1.25 times the P pair, with mirror ratios to match), so its transconductance adds in proportion
at any inversion level. Small bleeds into the mirror inputs keep both sections and the mirror nodes
biased while their switch is off.

The stage is held back from this release; see the note on its enabled operating points.
