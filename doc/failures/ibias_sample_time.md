# IBIAS power-down voltage sampled at the enable edge

## What was seen

The function and wake post-processing printed the IBIAS pin voltage taken exactly at the EN rising
edge. A synthetic waveform in tests/test_post.py, with the pin stepping from 20 mV to 0.9 V at that
edge, gave 900 mV instead of 20 mV.

## Cause

Interpolating at the crossing time can land on the new level when the pin moves at the same instant.

## Fix

The voltage is taken 50 ns before EN rises, while the buffer is still in power-down.
