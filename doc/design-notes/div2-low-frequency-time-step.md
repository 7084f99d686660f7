# div2: time step too small at 0.3 GHz

div2_range at tt and 0.3 GHz stopped at 13.4 ns with "timestep too small" on node clk,
on the first clock edge after rst fell. The maximum step was a fiftieth of the clock
period (67 ps), much longer than the 15 ps source edges.

The benches now use a 1 ps step and a 1 ps maximum step at every frequency. A run at
1.1 GHz takes about 11 s of CPU time with it.
