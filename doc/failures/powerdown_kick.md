# VDDO spike when the bias is switched off, extracted core

## What was seen

The first whole run on the extracted core missed the row sequence_supply at ff_cold in sequence case 3
(EN low for 1 us while the sequencer counts): 54.0 uA against 50 uA. The same case gave 38.6 uA on the
schematic. The peak is a spike of about 2 ns, just after EN falls.

## Cause

When EBB rises, the power-down switches of the input stage pulled XB from 0.8 V to VSS and XT up to VDD
within about 0.3 ns. The drawn bus of ishp_driver runs XT, XB, GP and GN side by side, and the extracted
netlist has about 18 fF between each neighbouring pair. That edge kicked GP down by 30 mV, and the clamp
XMCP drew the charge back from VDDO.

## Fix

The eight power-down switches of ishp_input only have to hold their nodes, so they were made weak:
w = 0.5 um and l = 2 um instead of 1 um and 0.5 um, which is eight times less current. With the switches
redrawn, the whole run on the extracted core gives 23.1 uA for that case, the worst of the row.
