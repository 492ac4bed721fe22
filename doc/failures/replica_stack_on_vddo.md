# Replica on VDDO: Iq accounting and the VDDO spike at power-down

## What was seen

After XMRP and XMRN were drawn as fingers of the output rows, the iq bench on the extracted core read
iq_out_ua 4.76 to 4.85 uA higher at each of the five corners (60.74 to 65.55 uA at tt, 64.42 to
69.27 uA at ff_cold), and the stretch row iq_output_tight missed at ff_cold (69.27 uA against 69 uA).
The total supply current idd_ua stayed the same to 0.01 uA at every corner.

The row sequence_supply at ff_cold failed in sequence case 3 (EN low for 1 us while the sequencer
counts): 76.3 uA against 50 uA, in a spike of about 0.5 ns when the bias is switched off. The other four
cases gave 16.6 to 29.6 uA.

## Cause

XMRP shares its source diffusion with XMP, so its source and well are on VDDO, and so are the well and
the PS diffusions of the dummy beside it. The VFP stack (XMRP, XMRAP and XMSN, about 5 uA) is now fed
from VDDO instead of VDD. The quiescent bench takes the output-stage current as the VDDO supply current,
so it counts the stack as well. With the source of XMRP moved back to VDD in the extracted netlist of the
tt run, for accounting only, the bench read 60.736 uA, which is the figure from before the change.

When EB falls, XMPDS pulls PS from about VDD - 1.2 V to VDD within a nanosecond. The gate of XMRP and the
PS diffusions in the VDDO well now return that edge's charge through VDDO. In the extracted netlist of
case 3, for accounting only, the spike was 23.2 uA with XMRP and the dummy moved back to VDD and
40.3 uA with only the dummy's well moved back.

## Fix

Not found yet. Moving the source of XMPDS to VDDO was tried and did not help (67.2 uA in case 3, and
59.3 uA in case 0), so it was not kept. What is left is to slow the edge on PS, which needs XMPDS or EB
to be sized anew, or to take the replica back out of the VDDO well. The quiescent bench also has to take
the VFP stack current out of the VDDO current, or measure the output pair in another way.

This work is held back from this release together with the constant-gm stage; see the note on that
stage's enabled operating points.
