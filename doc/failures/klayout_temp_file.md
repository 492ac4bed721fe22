# Fault builds clashing in KLayout's temporary folder

## What was seen

In the clean-clone CI run, the build of the planted fault replica_ratio failed inside the kit's PCell
library with "No such file or directory: '/tmp/bondpad_code_pre.py'", and the sign-off ended SIGNOFF FAIL.
The same configuration had passed a full run in the working tree shortly before.

## Cause

The sign-off builds the faults miller_length and replica_ratio at the same time, each in its own copy of
the project, and both builds start KLayout. At start-up the kit's PCell library writes a preprocessed
module under a fixed name in the temporary folder, loads it and deletes it. Two KLayout runs starting
together delete each other's file.

## Fix

The Makefile gives every KLayout run the project copy's own temporary folder, build/tmp (TMPDIR), so
that copies never share it.
