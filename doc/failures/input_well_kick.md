# Kick on FB from the P pair wells at disable

## What was seen

With the boost sections added, the wake bench's disable case into 30 pF alone with OUT near VDD (wcase 1
and 4, tt, 50 MHz, schematic) moved OUT by 75 mV when EN fell, against 50 mV allowed.

## Cause

The P pair and its boost section sat in wells tied to their sources SP and SPB. Near VDD these sit close
to VDD, and the power-down switches pull them to VSS, so the wells swing by about 3 V. The gate-to-well
capacitance of four large devices (2 x 32 um x 4 um and 2 x 40 um x 4 um) couples that swing into FB,
and 30 pF alone holds the charge. Pulling SP, SPB, BL and BR to VDD in power-down instead only moved the
problem: the cases with OUT near VSS then kicked by 70 to 84 mV.

## Fix

In the constant-gm stage, which is held back from this release (see the note on its enabled operating
points), the wells of XMP1, XMP2, XMPB1, XMPB2 and XMSWP are tied to VDD, so no well swings at enable or disable.
At tt on the schematic the disable cases fell to 6 to 16 mV and the enable cases to 5 to 37 mV. The body
effect costs the P side a little transconductance near the bottom rail, which the boost section's ratio
covers.

The released stage keeps its well on SP, and in the clean-clone sign-off run on the extracted core its
kick into 30 pF alone is at most 44.2 mV at enable and 44.4 mV at disable.
