# Operating point in power-down failed at ff_cold and sf_cold

## What was seen

The first whole `signoff run` stopped the iq, step and wake benches at ff_cold and sf_cold with
"Transient op failed, timestep too small". These benches start in power-down. At tt and at the ss
corners the operating point was found only by ngspice's transient fallback.

## Cause

In power-down the bias lines sit at their off rails, so the folded cascode (XT, XB, TL, TR, BL, BR, SN,
SP) and the class-AB stacks (PS, NS, VFP, VFN) have no DC path at all. Their voltages are set by
leakage only, and at -40 C the solver found none.

## Fix

Every simulation runs with `rshunt=1e12` in the [spice] options of signoff/ishpinbuffer.toml, which
stands in for that leakage. At 3.6 V it carries under 4 pA per node, far below any current that a figure
depends on. With it, the next whole run found every operating point at all five corners.

## Later fix

The shunt hid floating nodes, and it would also have hidden them in an extracted netlist. Minimum switches
on EB and EBB now give each of these nodes a rail in power-down, and the shunt has been removed from the
simulation options. The whole configuration then found every operating point at all five corners.
