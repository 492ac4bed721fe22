# Time step collapse with an event-domain sequencer clock

## What was seen

To cut the function bench's run time, the sequencer clock was first made an XSPICE d_osc feeding the
d_cosim model directly, with no analog CLK node. On the extracted core at tt the transient stopped with
"Timestep too small" on node ibias (or on the drive shifter's latch) within 1 ns of en_bias rising, at
time steps of 10, 20 and 50 ns alike. The same deck had run through that edge with the analog clock.

## Cause

With the clock in the event domain, the d_cosim outputs change between two analog time points. In the
failing run the last accepted point was at 1.0503 us, before the clock edge at 1.0505 us that raises
en_bias, and the solver then failed at 1.051 us, in the middle of the dac_bridge ramp. With the analog
clock, every edge is taken at an accepted time point, so an output ramp always starts on one. The
failure was not traced further inside ngspice.

## Fix

The clock is an analog sine on CLK again, which sets no breakpoints, and the largest time step is 0.4 of
a clock period, so every half period holds a time point and the adc_bridge sees every edge. Output
changes then start at accepted time points, as with the square clock.
