# Time step too small in the stopped-clock testbench

The first runs of `benches/outbuf_stopped.sp` at tt stopped with "Timestep too small"
at an output edge, and ngspice named the stuck clock node (`clk_low` or `clk_high`) as
the trouble. Gear integration failed the same way, so it was not trap ringing.

Two things in the testbench mattered. The BUFx4 load inverters on the two outputs had
no capacitor on their own output node, and the step limit was 20 ps. We put 1 fF on each
load output, as the other outbuf testbenches already had, and that cleared the failure
with a 5 ps limit. With the capacitors in place a 20 ps limit still failed at an output
edge at tt, while 10 ps ran cleanly there with either an inverter or a 1 kOhm resistor
holding the clock. At ff (-40 C) 10 ps failed the same way at 5.08 ns and 5 ps ran, so
the testbench now uses 5 ps. Note that the node ngspice names in this message need not
be the one at fault.
