# Noise bench: the PFD measurement needs the lock detector

The first tt run of the noise bench stopped at the PFD reset overlap with "unknown
subckt: xlockdet". The overlap comes from `blocks.pfd_reset`, whose deck places the lock
detector beside the PFD as its load, and the bench's cell list in `signoff/pll.toml` did
not have lockdet, so signoff left it out of the netlist.

We added lockdet to the noise bench's cell list. The bench now lists the blocks it
simulates: bias, pfd, lockdet, cp, lpf, vco_bias, vco_cell, c2c, div2 and divm.
