# Block measurements of the model bench

The model bench measures the pump current, the band curves, the PFD reset overlap and
the divider delay with its own short decks at the corner (`signoff sim signoff/pll.toml
model --corner C`). Three of those decks gave wrong figures or none on their first runs.

The first pump deck held FST and SLW at vdd/2 with one ideal source each. At tt it read
10.8 uA into FST and 16.3 uA out of SLW at code 32, because the pinned common mode leaves
the pump's correction unbalanced, so the mean of 13.5 uA was 17 % short. The pump now
drives the filter with Vdiff held at 0 by one floating source, as the pump's own
`cp_current` bench does, so the common mode settles under the correction. It reads
16.26 uA at code 32 at tt (the `cp_current` bench gives 16.39 uA).

The first PFD deck aborted in the operating point on a singular node inside the lock
detector's gate-capacitor fingers. It now sets `rshunt=1e12`, as the PFD's own benches
do. At ss gmin stepping still warns of a singular matrix on that node and then completes,
and the loop script reads the warning as a failed run. A 1 GOhm shunt silenced it at ss
but brought it back at tt, and a start with `uic` stopped on a time step too small at ss.
The bench now accepts that one warning when the log shows gmin stepping completed and no
other sign of failure. Its next run paired each reference edge with the divided edge of the previous
period (UP 37.9 ps, DN 2966 ps for a divided edge 200 ps late), because the operating
point left DN set. hold now clears both states for the first 0.6 ns, before the first
edges, and the deck reads 34.9 ps of overlap at tt.

The divider deck at m = 7 cost 35 s of CPU for a 17 ns run. Its delay does not depend
on m (the counter's output is retimed), so it now runs at m = 3 for 7 ns (21 s) and
checks that every divided period holds exactly N ring cycles.

The model first took the lock detector's window as the plan's 150 ps for both flags.
The bench now finds each flag's threshold by bisection between 0 and 200 ps on the pfd
and lockdet deck. At tt the late flag is raised above 94 ps and the early flag above
119 ps (each within 12.5 ps), because the detector samples UP and DN about 150 ps after
their own clock edge and the late side loses the PFD's reset overlap and its output
delay. The loop model takes the two thresholds separately.
