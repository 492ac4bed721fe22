# Model settling with one output pole

## What was seen

The first model took its output pole from the loop run at VDD/2 alone. Against the extracted core its
1 mV settling error was 13.7% at tt and 15.6% at ff_cold (model bench, `signoff sim` of the model bench
at all five corners), over the 15% limit. The falling steps agreed within 3%, but every rising step
settled 10 to 16% faster in the model than on the transistors.

## Cause

The rising step ends at VDD/2 + 0.5 V, where the output sources about 50 uA into the 10 kOhm load, and the
falling step ends at VDD/2 - 0.5 V, where it sinks as much. The output pole moves with that current.
On the transistors the last millivolts of the rising step decay with a time constant of about 94 ns at
tt, against 64 ns for the falling step. One fixed output pole gave both steps the falling step's tail.

## Fix

The model bench now fits the output pole at every level of its loop sweep and takes a quadratic in OUT
over the span where both input pairs are on (the model holds it constant beyond that span, where a
pair's turn-off, not the output stage, moves the phase margin). The settling error fell to between 3.2
and 7.4% at the five corners, from the same bench on the same extracted core.
