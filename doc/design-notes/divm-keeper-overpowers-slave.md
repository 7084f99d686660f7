# divm: out stuck low with the shift-register counter

The first divider_ratio run of the four-flop counter at tt (m = 3) printed the right
period, but out never rose. The waveforms showed q0b falling only to 0.47 V while clk was
high. The one-fin keeper on q0b, on whenever out is low, held the node against the flop-0
slave, whose pull-down was a stack of two one-fin devices.

The sizing script now gives that stack twice the keeper's current (three fins each).
q0b then falls to ground and out rises on the first divm clock after rst falls.
