# divm: no operating point at ff

We ran divider_ratio at ff and 10 GHz without `uic` to see whether the smaller counter
had removed the need for it. It had not. Dynamic gmin stepping, true gmin stepping and
source stepping all failed and the run stopped with "timestep too small" on clk. The same
deck with divm alone in place of the divider failed the same way, and so did div2 alone.
The bench with no divider in it converged through dynamic gmin stepping.

With `itl1=500 itl6=500` the divm-alone deck converged through dynamic gmin stepping.
Many divm nodes sit between two off devices at the operating point (clk low, every slave
off), which we think leaves Newton's method little to work with at -40 C. The benches
keep `uic` and hold rst through the first cycles.
