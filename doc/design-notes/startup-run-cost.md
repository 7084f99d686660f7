# Start-up run cost

The start-up bench (`model/startup.py`, bench `startup`) runs pll_top on transistors with
pll_ctrl's RTL in the loop through d_cosim and Icarus, from reset through the bias wait, the
band search, the tap counts and the release to lock at N = 16. It was planned from the loop
bench's cost of about 2.6 CPU s per simulated ns. The first version started from a power-up
and ran about ten times slower than that at tt, so no run reached lock. The bench now starts
from reset with the bias already up and runs at the loop bench's rate.

## How the run starts

The supply is up from the start. The bias core and vco_bias start from their operating point
with pd low, from the same preset the loop bench uses (`preset_voltages` in `model/pll.py`, at
band 0 and Vdiff 0), and FST, SLW and the filter's zero node start at vdd/2. pll_ctrl's reset
holds pd, preset, hold, div_rst and osc_off high. rst_n is released a quarter period after the
first reference edge (5.667 ns), and from there the RTL runs its own sequence: the reset
synchroniser, the bias wait, the band search, the tap counts and the release.

The RTL holds pd high until 18.2 ns, which would cut the preset bias. The deck therefore holds
the macro's pd pin low until eight reference cycles after the release (32.3 ns) and then hands
the pin to the RTL. The report fails the run unless the RTL's own pd had fallen by then.

Note that the RTL's bias wait (64 cycles) now runs on a bias that is already settled, so this
run does not show the power-up itself. The benches `bias_settle` and `cp_wake` cover that.

The clk_out load is the input stage of the kit's BUFx4 (2 fins each side) on the 10 fF, in
place of the extracted BUFx4 that the loop bench uses. The next section gives the reason.

## What took the iterations

A run from the operating point alone was no cheaper. The bench's deck of commit 49ab95c
(bias preset, pd handed over, kit buffer on clk_out) took 17.3 Newton iterations a point over
its first nanosecond at tt. To find the cause we ran that deck with pll_ctrl's outputs
replaced by fixed sources at their reset values and changed one control at a time (tt,
ngspice run directly on the deck to 2 ns, iterations from `rusage`). The first nanosecond took
about 3.3 iterations a point in every case, so the table gives the second.

| deck, 1 to 2 ns at tt | iterations a point | time points |
|---|---|---|
| reset values (pd low, preset, hold, div_rst and osc_off high, out_en low, icp 0) | 19.9 | 533 |
| the same with `.option rshunt=1e12` | 23.9 | 845 |
| the same with `method=gear` | 15.1 | 409 |
| reference held low | 20.1 | 525 |
| preset and hold low | 19.1 | 499 |
| div_rst low | 20.4 | 544 |
| icp 32 | 18.5 | 479 |
| osc_off low | 17.6 | 463 |
| out_en high | 20.2 | 556 |
| out_en high and osc_off low | 5.2 | 262 |
| the loop bench's controls (preset, hold and div_rst low, icp 32, out_en high, osc_off low) | 4.7 | 259 |
| reset values, kit buffer taken out | 3.5 | 249 |
| reset values, BUFx4's input stage in place of the kit buffer | 3.5 | 249 |

The cost follows the extracted BUFx4 on clk_out while outbuf parks clk_out low, which it does
under reset and through the bias wait. In the loop bench clk_out runs at 4.8 GHz from the start
and the same buffer costs nothing noticeable. We have not found which of the buffer's nodes
takes the iterations. Its extracted network joins attofarad capacitors by resistors of a few
ohms. Shunts on every node made it worse, so it is not a node held by leakage alone, as the
first version of this note supposed. The start-up bench measures no edge of clk_out beyond its
frequency at the end, so the input stage carries the same gate load without the network.

## What the runs cost

| run | corner | simulated | CPU | iterations a point |
|---|---|---|---|---|
| power-up from 0 V, 12 ns of the powered-down macro, controls from fixed sources (no d_cosim) | tt | 6 ns | 125 s | 20.6 |
| power-up, the bench's first deck, four reset cycles, to 12 ns (working tree before commit 17bbb73) | tt | 12 ns | 333 s | 24.0 |
| power-up, the deck of commit 17bbb73 (one reset cycle), 20 to 80 ns | tt | 60 ns | not taken | 23.3 |
| power-up, `signoff sim signoff/pll.toml startup --corner ss_0p665v_125c` on commit 061f18d, stopped | ss | 742 ns | 1,602 s | |
| power-up, the same at tt, stopped | tt | under 230 ns | 1,606 s | |
| bias preset, kit buffer, `signoff sim ... startup --corner tt_0p70v_25c` on commit 49ab95c, stopped | tt | under 15 ns | 270 s | |
| the deck of that run, ngspice run directly to 1 ns | tt | 1 ns | 26 s | 17.3 |
| bias preset, input stage as load, commit 3b4b4a9, first 405.7 ns | tt | 405.7 ns | 1,019 s | 3.8 |
| the same | ss | 405.7 ns | 958 s | 3.6 |

The commit 3b4b4a9 rows come from `signoff sim signoff/pll.toml startup --corner C --out
build/signoff/gstart.startup.C` at tt and ss (schematic). Over the whole run they took about
4.2 iterations a point and 3.2 CPU s a simulated ns, close to the loop bench's rate.

## Runs to lock

Both corners ran on commit 3b4b4a9 (`signoff sim signoff/pll.toml startup --corner C --out
build/signoff/gstart.startup.C`, schematic with pll_ctrl's RTL). The model's figures come from
the same bench, which runs pll_ctrl around the loop model in the logic bench's lock case at that
corner's parameters. Times are from the release of rst_n.

| corner | band | count difference | icp code | lock_us | model lock_us | gap | simulated | CPU | iterations a point |
|---|---|---|---|---|---|---|---|---|---|
| ss | 5 (model 5) | 25 (278 - 253, model 25) | 49 (model 49) | 2.356 | 2.353 | +0.1 % | 2.800 us | 8,969 s | 4.20 |
| tt | 4 (model 4) | 35 (279 - 244, model 32) | 35 (model 38) | no lock | 2.353 | | 2.650 us, stopped | 8,421 s | 4.17 |

At ss the loop closed at 2.139 us, pll_ctrl's locked output rose at 2.356 us, and the loop
bench's own criterion placed phase lock at 2.416 us, with the output 12.9 ppm from 4.8 GHz.

At tt the band search went from band 4 to 2 and 3 and ended in band 4, and the tap counts were
taken as at ss. After the counts the divider divided by 16/3 in place of 16, so the loop drove
Vdiff to -0.50 V and never locked. The run was stopped 2.650 us after the release with the sequencer
in its track state (7). The note on the divider after the tap counts has the cause and the fix,
and the tt run must be repeated once the fix is in.
