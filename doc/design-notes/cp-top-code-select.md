# Top pump code lost a quarter of its current

With the DAC select switches as LVT devices at 2 uA a fin, code 63 gave 24.0 uA instead
of 31.5 uA in cp_current at tt, while codes 8 to 32 were within 9 % of their targets.
The select switches have their sources on the sink reference gate (nb), which rises to
0.42 V at the top code. The 16 uA select then had only 0.28 V of gate drive, dropped
0.21 V and pushed the 16 uA DAC leg out of saturation.

The select switches are now SLVT devices at 1 uA a fin. Code 63 then gives 30.5 uA.

In the pump as it is now, the sinks' fixed cascode gate limits the top codes instead, as
the integration guide's Pump code section shows.
