# Replica stack current counted as output-stage Iq

## What was seen

After XMRP and XMRN were drawn as fingers of the output rows, the iq bench on the extracted core read
iq_out_ua 4.76 to 4.85 uA higher at each of the five corners (60.74 to 65.55 uA at tt, 64.42 to
69.27 uA at ff_cold), and the stretch row iq_output_tight missed at ff_cold (69.27 uA against 69 uA).
The total supply current idd_ua stayed the same to 0.01 uA at every corner.

## Cause

XMRP shares its source diffusion with XMP, so its source and well are on VDDO. The VFP stack (XMRP,
XMRAP and XMSN, about 5 uA) is now fed from VDDO instead of VDD. The quiescent bench takes the
output-stage current as the VDDO supply current, so it counts the stack as well. With the source of
XMRP moved back to VDD in the extracted netlist of the tt run, for accounting only, the bench read
60.736 uA, which is the figure from before the change.

## Fix

Not done here, because it belongs to the quiescent bench. The bench has to take the VFP stack current
out of the VDDO current, or measure the current of the output pair in another way. Note that the rows
that judge the VDDO current while the output is held (sequence_supply, wake_disabled_supply) now also
see the stack current once the bias is enabled.
