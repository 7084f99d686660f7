# divm: wrong periods from divider_ratio with the new counter

With the shift-register counter, divider_ratio at tt printed 1990 ps for m = 4 and
2825 ps for m = 7 instead of 2083 and 3333 ps. Out was right in the waveforms. The period
measurement counted out's high time from six clock cycles after the first measured rise,
which assumed out falls within six cycles. The old counter held out high for two divm
cycles (four clock cycles). The new one holds it high for about half the period.

The bench now counts the high time after the second rise from one clock cycle before
it. That only needs out low for two clock cycles before a rise and high for two after
it, which holds at every ratio.
