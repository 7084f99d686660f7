# Cost of the pump bench

The pump bench runs 31 seeds, each with an operating point, a 4-cycle run that finds the
common mode the pulses settle to, and one run at each edge offset. Once each seed started
from its own settled common mode and the solver was forced to a time point every 2 ps from
20 ps before to 150 ps after each edge, the bench took 757 / 757 / 1,046 s of CPU at
tt / ss / ff in CI's run of commit 58bef45, more than twice what it took before (design
review, F8). Loading FST and SLW with the whole vco_bias cell adds 50 FinFETs to the
bench's 150 or so, which by itself costs about a third more a time point.

## What the grid needs

Each grid point is a breakpoint, after which ngspice restarts with a step of a tenth of
the distance to the next, so a 2 ps grid costs about four time points every 2 ps. The
current into FST and SLW lies above 0.3 uA only from 10 to 75 ps after the reference edge
over both offsets (nominal devices, tt). The grid now runs from 10 ps before to 90 ps after
each edge, which halves its points. The measuring runs now take two cycles, the first a
warm-up from the settled common mode and the second the one measured, instead of four. Each
run ends 100 ps after its last charge window, half a period clear of the next edge, and the
idle run of 200 ns without clocks takes steps of up to 1 ns.

On seeds 0 to 6 at tt, with the cells of this change, the old and the new schedule gave:

| seed | slope, old (uA) | slope, new (uA) | static error, old (ps) | static error, new (ps) | CPU old / new (s) |
|---|---|---|---|---|---|
| nominal | 16.353 | 16.354 | +0.11 | +0.12 | 36.4 / 17.0 |
| 1 | 16.651 | 16.635 | +2.64 | +2.64 | 34.5 / 15.6 |
| 2 | 17.567 | 17.503 | +1.02 | +1.02 | 34.0 / 18.8 |
| 3 | 16.346 | 16.351 | -0.90 | -0.90 | 34.8 / 16.9 |
| 4 | 16.465 | 16.492 | +0.37 | +0.38 | 31.3 / 16.7 |
| 5 | 15.780 | 15.918 | -3.06 | -3.11 | 32.6 / 17.5 |
| 6 | 16.763 | 16.83 | -2.33 | -2.34 | 33.5 / in the bench |

The old column comes from the bench's functions in a working folder with the grid, step
and cycles of commit 374f571; the new one from the same functions on the new schedule
(seed 6 from the pump bench at tt on commit 83689d9 with two cycles). The slopes agree
within 0.9 % and the static errors within 0.05 ps.

## CPU

| pump bench on commit 149670e (schematic) | tt | ss | ff |
|---|---|---|---|
| CPU (s) | 590 | 482 | 1,046 |
| seeds that took a second settling run | 10 | 21 | 6 |
| runs that took a retry | 0 | 0 | 11 |

These runs shared the host with the loop bench and other simulations. At tt and ss the
bench now takes 0.78 and 0.64 of CI's figures for the old schedule on the stand-in load,
although the load adds a third to every time point, and it is still above the aim of about
400 s. At ff it takes as long as before. There 11 settling runs stopped on a time step
too small at a falling clock edge, half a period after a reference edge, and ran again on
the nominal nodesets or a 5 ps step. The second settling runs cost little, since only the
creeping seeds take them. Seed 3's settling deck at ff, which stops at 10.35 ns with the
10 ps step, ran through once a second PWL grid forced time points every 2 ps from 10 ps
before to 40 ps after each falling clock edge (working folder, commit 149670e), so such a
grid could stand ahead of the finer step among the retries. The retries and the second
settling runs come to only about a tenth of the CPU at ff, though. The runs themselves take
11 to 19 % more time points there than at tt (seed 1) and cost more a point.

## Attempts that failed

1. A longest step of 50 ps between the windows stopped the nominal seed's lock run at ff on
   a time step too small in the PFD's reset, and 25 ps did the same on seed 2 at tt. Both
   ran on the finer retry, which costs more than it saves, so the longest step stays 10 ps.
2. Every run used to end on a reference edge. With three measuring cycles that edge met a
   grid point, and the nominal seed at tt stopped on a zero time step at every retry. The
   runs now end clear of any edge.
3. Starting the measuring runs from the operating point with UP and DN on, without the
   settling run, cut about a quarter of the CPU but read the nominal slope 4 % low (15.70
   against 16.38 uA at tt, three measuring cycles), because the common mode was still moving
   in the measured cycle. The settling run stays.

## Settled common mode at ff

The first ff run of the new schedule stopped at seed 9, whose settling run held the common
mode within 20 uV a cycle from its start (300.55 mV), so that Aitken's extrapolation saw
steps of alternating sign and refused them. Samples whose last two steps both lie within
50 uV are now taken as settled. The same run read seed 5 at 23.99 uA, 116 % of nominal.
Its settling run crept down by about 0.1 mV a cycle from 309 mV with hardly any decay, so
Aitken placed the limit at 296.2 mV, and the measuring runs, started there, saw the common
mode rise by 3.5 mV in the first cycle. The slope reads about 1 % high for each mV that a
run starts below the level that the pulses hold, because the correction then drives the
sources harder. Where the extrapolation reaches more than 2 mV beyond the last sample, a
second settling run now starts 2 mV on, and the level is where the step per cycle crosses
zero between the last cycles of the two runs. Seed 5 then settles at 308.7 mV and reads
19.58 uA with a static error of -3.23 ps (-3.27 ps before).

## The oscillator bias without its ring

In the bench, vco_bias drove pbias, tail and the band lines with nothing but wire on them. Without the
ring's gates there, its replica loop rang at about 15 GHz, growing from the first pulse to some 100 mV on
pbias at ff and more slowly at tt (not at ss). FST moved by up to 40 uV with it. The ringing held the step
near 7 ps between the pulses at ff, and the zero-offset settling runs stopped there on a time step too small
within a falling clock edge. The bench now places on those lines the gate capacitance that six stages held
steered at vdd/2 present at tt (204 fF on pbias, 208 fF on tail, 41, 82 and 164 fF on the band lines), from
an AC run of bias, vco_bias and the six stages as in `v2i_input`. The ringing is gone, and the charge of seed
1 at ff and -15 ps reads -0.35487 fC against -0.35489 fC before.

A settling run at zero offset still stopped at ff when both clocks fell together, even on a 5 ps step, and
ran through once the divided clock fell 1 or 5 ps later. The divided clock now falls 5 ps late in those runs
only, since the PFD acts on rising edges. With the ringing gone the step between the windows may grow to
100 ps, because the grid's corners restart the step small at each pulse. Without the grid a run at ff stopped
in the PFD's reset even on a 10 ps step, and a 4 ps grid moved the nominal current at ff by 0.7 %, so the
2 ps grid stays.

Every operating point took about a thousand iterations of gmin stepping, a third of a measuring run's CPU at
ff. The runs now start from the node voltages of a 1 ps run of the nominal devices with the PFD cleared, and
each seed's settling point from the nominal seed's, which take under ten iterations.

| pump bench, commit cab0991 (schematic) | tt | ss | ff |
|---|---|---|---|
| spe_max_ps, before / after | 5.616 / 5.617 | 5.667 / 5.711 | 6.08 / 6.073 |
| icp_sigma_pct, before / after | 3.40 / 3.43 | 2.96 / 2.94 | 3.99 / 3.96 |
| CPU of seed 1's four decks, before / after (s) | 29.5 / 10.8 | 18.1 / 9.3 | 42.4 / 11.1 |
| CPU of the bench on a shared host (s) | 515 | 570 | 456 |
| runs that took a retry | 2 | 2 | 0 |

The before figures come from the sign-off run of commit 7e4fe79 (ff from the README). The decks of seed 1
ran back to back on the same host. The static errors agree within 0.02 ps at tt and ff. At ss four seeds
moved by 0.04 to 0.09 ps, from the current that still flows for some 50 ps after the 2 ps window, where
the step may now grow. The nominal current at tt reads 0.7 % lower, with its settled common mode 0.3 mV
higher, and single seeds moved by up to 1.1 % either way. Aitken's extrapolation turns small differences in
the samples into large ones in the level (seed 4 at tt: samples within about 10 uV, levels 0.65 mV apart),
and the slope reads about 1 % high for each mV that a run starts low.
