# Band DAC steps were short by a quarter

After the DAC switches moved to the drain side, the vco_tune run at tt in band 5 at
Vdiff = 0 gave 5.10 GHz instead of 4.79 GHz, and the oscillator power rose from 1.52 to
1.67 mW. An operating point of the old bias in band 5 shows the cause. The PMOS switch
in the source of each step mirror dropped 16 mV, and at gm/ID 11 that cut the steps to
19.1 uA of the 25 uA intended. With the NMOS switch on the drain side the same band
gets 22.6 uA (the rest of the shortfall is the reference itself, 18.8 uA of 20 uA).

We kept the new switches and resized the ring capacitors. With the V2I floor added, the
same point ran at 5.12 GHz with 380 fins, and scaling to 4.8 GHz gave 410 fins. Band 5
then ran at 4.82 GHz. The larger steps and capacitors, together with the floor, lower
Kvco at tt in band 5 to about 2.4 GHz/V over Vdiff +-0.2 V, against 3.13 GHz/V before.
