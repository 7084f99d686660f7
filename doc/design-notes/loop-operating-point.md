# Whole loop has no operating point

The first whole-loop run at tt stopped before its first time step: "Transient op failed,
timestep too small", after dynamic gmin, true gmin and source stepping had all failed.
Every block found its own operating point alone (bias, vco with both converters, the
divider, pfd, lockdet, cp with lpf, outbuf). The whole loop did not, with or without
initial conditions on the ring's outputs, with `.nodeset` on every stage, with
`itl1=500 itl6=500`, and with `rshunt=1e12`.

The cause is the ring. Its DC point is the balanced one, so both converters sit at mid
rail, and the divider, the output buffer and the PFD behind them have no consistent DC
state to settle into. The solver then walks among the flip-flops' states and gives up.

The loop bench therefore starts with `uic`. FST, SLW and the filter's zero node take the
preset voltages, UP and DN start low, and the ring gets a kick on its tapped stage. Every
other node starts at 0 V, as after a power-up with the supply already on. In the first
run at tt the bias and the ring came up within 1 ns and the divider gave its first edge
just after its reset was released at 2 ns. The preset Vdiff moved by under 0.1 mV in
that time, and the common mode by about 8 mV.
