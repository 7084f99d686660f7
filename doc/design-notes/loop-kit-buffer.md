# Kit buffer netlist in the loop bench

The output of the loop is loaded by a kit BUFx4, taken from the kit's extracted cell
netlist so that its input capacitance is the real one. The first loop run failed on it
with "incorrect model type" and then "unknown parameter (w)". The extracted netlist names
its transistors M and gives each a width beside nfin, which the kit's BSIM-CMG through
OSDI does not take. The bench now copies the cell into its run folder with each M renamed
N and the width dropped. The fins, lengths and parasitic network are unchanged.
