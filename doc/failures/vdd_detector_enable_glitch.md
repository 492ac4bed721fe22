# VDD-good detector let BG pulse at enable

## What was seen

The first sizing of the VDD-good detector in ishp_bias (XMVP 1 um / 11 um, XMVS 4 um / 8 um) gave trips
of 2.25 to 2.51 V on slow ramps. With the bias enabled at a fixed VDD of 1.8 to 2.1 V, below the trip,
BG still went to VDD for about 130 ns at tt, ss_hot and ff_cold (ishp_bias alone, schematic, ideal
10 uA reference).

## Cause

In power-down no current flows in the detector, so the diode XMVP holds VA near VDD and XMVS is on.
At enable XMCN pulls CMP down as soon as the mirrors start, while XMVK still has to discharge the gates
of XMVS and XMVP (about 50 um2) from near VDD. CMP fell before VA did, and BG rose until VA caught up.

## Fix

XMVP was made 0.5 um / 6.5 um and XMVS 2 um / 2 um, which cuts the gate area on VA by a factor of
about six with the same trips. VA now falls before CMP, and BG stays below 2 mV at enable at all five
corners. The trips on the ramp of the vddtrip bench are 2.22 to 2.49 V rising and 2.12 to 2.36 V
falling (schematic).

This work is held back from this release together with the constant-gm stage; see the note on that
stage's enabled operating points.
