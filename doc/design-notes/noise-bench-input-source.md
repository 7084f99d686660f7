# Noise bench: .noise without an AC input

The first run of the noise bench gave `.noise` the supply source `Vdd` as its input. Each
noise analysis stopped with "Noise input source vdd has no AC value" and "noise
simulation(s) aborted", and the next `setplot` found no plot (ring decks at tt, run of
`signoff sim signoff/pll.toml noise --corner tt_0p70v_25c`).

ngspice needs an input source with an AC value even when only the output noise is read.
We give every noise deck an isolated source (`Vnoise_in noise_in 0 dc 0 ac 1`) that
drives nothing, so that the AC value reaches no node and the 1 GHz `.ac` that reads a
node's capacitance is not disturbed. The lone-device deck uses each device's gate source
with `ac 1`, which also makes its input-referred noise the gate-referred noise.
