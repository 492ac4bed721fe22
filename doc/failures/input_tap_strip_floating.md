# Upper tap strip of the input stage lost its metal path to VSS

## What was seen

The first drawing of the constant-gm ishp_input passed DRC, but LVS of the cell alone refused four
NMOS devices as reaching the rest of their net only through the substrate: the SP power-down switch
XMNDP, both rows of the N mirror XMQN and the SPB power-down switch XMNDB.

## Cause

The ptap strips inside the cell carry VSS in metal only through the dummy stacks, whose lower dummy
goes to the strip below and whose upper dummy goes to the strip above. With the boost pair stacked over
the N pair, the upper dummies of the N pair no longer reached the upper strip, so that strip and
everything tied to it (XMNDP) met VSS only in the substrate. The new tap strips of the N mirror and the
own tap of XMNDB had no metal path at all.

## Fix

The upper dummies of the N pair are joined in Metal1 to the lower dummies of the boost pair, which
restores the chain from the VSS rail through the sink dummies, the lower strip and both dummy stacks
to the upper strip. A Metal1 strip along the right edge joins the upper strip to both tap strips of
the N mirror, and the source of XMNDB is joined to that of XMNDP. LVS of the cell then matches.

This work is held back from this release together with the constant-gm stage; see the note on that
stage's enabled operating points.
