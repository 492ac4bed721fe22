# Sequencer state split by a partial clear

## What was seen

Two cases added to the logic bench failed on the earlier ishp_ctrl. With en_drive forced low for a
fraction of a cycle while the count was past 100, en_drive never came back, and ready later rose with
en_drive low and OUT released (7 failures at each clock). With the clock stopped and EN high, a lost
reference dropped BIAS_OK but left en_drive and ready high (2 failures at each clock).

## Cause

- en_drive and ready were set only when the count equalled 99 and 499, and held by their own value. A
  flop cleared on its own, as a runt low pulse on en or a partial asynchronous clear can leave it, was
  never set again, because the count had already passed that value.
- BIAS_OK reached the sequence only through its synchroniser, so nothing happened without clock edges.

## Fix

- en_drive and ready are decoded from the count on every cycle (count >= 99 and count >= 499), and the
  count stops at 499 with a less-than compare, so any state the count is left in gives agreeing outputs.
- The raw BIAS_OK joins EN and reset in the asynchronous clear of the bias synchroniser, the count,
  en_drive and ready. With the reference lost, ready and en_drive fall at once, and they stay low until
  the clock has counted the whole sequence again. en_bias is still cleared by EN and reset alone.
- The logic bench passes both cases at 20 and 50 MHz with 0 failures.
