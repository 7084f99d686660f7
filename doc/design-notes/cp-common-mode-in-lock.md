# Common mode walked away in lock

In the first whole-loop run at tt the common mode of FST and SLW rose from 308 mV at
0.4 us to 364 mV at 1.5 us and was still rising by about 45 mV/us (finding D8). The
correction was gated: a NOR of UP and DN switched the adders' gates from their off
levels to the sense diodes, and only then could the adders move the source reference
gate (pb) and the source current. In lock UP and DN are both high only for the 37 ps
reset overlap, which is shorter than that chain (NOR, inverter, pass gates, 24 and 36
fins of adder gate, then the pb node), so the correction hardly acted at all.

The gate of the pump was in the wrong place. The pump's property is that FST and SLW
have no path while UP and DN are low, and the sense already touches them only with
gates. The adders now run continuously into pb, and pb reaches FST and SLW only through
the pump's own switches. The source current is therefore already corrected when a
switch closes, and the correction acts from the first picosecond of the overlap and
never while both switches are open. The gating logic (12 devices) went away.

Continuous adders of the old size would burn 276 uA, so we took the gain at pb instead.
The source reference is now a quarter of a branch (a 1-fin copy of the sink reference
into a 2-fin diode, with 8-fin branch sources), so a current into pb moves each source
by four times as much, and the adders are twice the sense sides. The switch replicas of
the source reference were dropped: the correction takes out any error of the source's
nominal current. The pump now has 42 FinFETs instead of 56.

The `cp_lock_cm` bench runs bias, pfd, cp and lpf with both clocks at 300 MHz in phase,
the lock detector's inputs on UP and DN and the V2I pair's gates on FST and SLW, for
5.2 us from a common mode 40 mV under vdd/2.

| corner | common mode after 10 cycles | final common mode (last 0.5 us) | from vdd/2 | drift over the last 1 us | CPU |
|---|---|---|---|---|---|
| tt | 336.0 mV | 346.6 mV | -3.4 mV | -0.00003 mV/us | 915 s |
| ss | 313.9 mV | 333.6 mV | +1.1 mV | -0.00002 mV/us | 874 s |
| ff | 355.3 mV | 363.8 mV | -3.7 mV | -0.000009 mV/us | 881 s |

Over the last microsecond the common mode moves by less than 0.6 mV peak to peak and
holds within 4 mV of vdd/2 at every corner (`signoff sim signoff/pll.toml cp_lock_cm
--corner C` on commit 3a80df9, schematic, with the present bias core), where the first loop's rose from 308 to 364 mV over 1.1 us at tt
and was still rising.
