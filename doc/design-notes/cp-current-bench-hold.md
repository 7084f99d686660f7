# Pump current bench measured the filter instead of the pump

The first cp_current bench held Vdiff with a floating source across FST and SLW and
read the pump current through that source. At Vdiff = +0.2 V it reported 4.5 uA for UP
and 25.6 uA for DN at tt. After each step of Vdiff the source also charges the filter
capacitor through the filter resistor, with a 100 ns time constant, and that current
dominated the reading.

The bench now reads the pump through zero-volt sources in series with the cp pins, so
the filter current is left out. Both directions then read 15.1 to 16.0 uA at tt (with the present select switches, 15.6
to 16.6 uA).
