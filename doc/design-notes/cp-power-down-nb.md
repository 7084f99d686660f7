# Pump current in power-down after the sinks were cascoded

With the pump's sinks cascoded, the `power_down` bench read 10.61 / 88.21 / 6.61 uA at tt /
ss / ff with pd = 1 and the reference held low, against 3.49 / 76.1 / 1.14 uA before
(working tree of the pump's merge, schematic). The rise at ff, where junction leakage is
small, pointed to a conducting path.

An operating point of bias and cp alone at ff with pd = 1 and code 38 gave 21.0 uA from the
supply, all of it in Nmir. In power-down the bias opens iref, so the DAC and the cascodes'
feed stop and nbc falls to about 0.14 V. The cascode replica in the sink reference then cuts
Nref's path, and nothing holds nb down any more: the DAC's leakage through the selects lifts
nb to 0.67 V, and Nmir, which has no cascode, pulls the source reference on.

A 1-fin NMOS (Npark_nb) now grounds nb while pd is high. The same operating point then draws
10.7 nA, and the bench reads 3.53 / 76.59 / 1.16 uA at tt / ss / ff, as before the cascodes
(`signoff sim signoff/pll.toml power_down --corner C` on the working tree of this note). The
switch is off in operation, and cp_current at tt is unchanged (16.099 uA for UP and DN).
