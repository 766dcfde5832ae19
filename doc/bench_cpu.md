# Bench CPU time

Each bench run is one ngspice thread. The project options are `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`, and the spikes and axon_alone decks set `reltol=3e-4` for themselves. The budget is the plan's: at most 20 CPU-minutes for any run, 160 for all runs together, and 30 minutes of wall time for the whole of CI.

The first columns are from the run of `.ci/run` in a clean clone of commit 2d3e4dd on 2026-12-23 (schematic). Scratch runs shared the machine during most of it, so its spans are not CPU times. Where the table gives a figure for that run, it is the CPU time (user and system) of the ngspice process, read from the kernel every 10 s while the run lived. The other runs ended before that reading started, and their column shows the span of the earlier clean-clone run of 72bfec1 (from a run's deck to its last output file), when the long runs had a core each. The whole-neuron runs took 20 to 35% more CPU in the later run than their spans in the earlier one. The circuits differ only by six devices of the test mux and the gate of one device of the axon, so most of the difference is likely the shared machine, which these two runs do not separate.

| Bench | tt | slow | fast | Source | Plan, one corner |
|---|---|---|---|---|---|
| spikes | 45.9 min | 12.1 min | over 58.5 min, stopped by its time-out | 2d3e4dd CPU, slow from 72bfec1 | 15 min |
| crosstalk | 51.8 min | 21.3 min | 78.7 min | 2d3e4dd CPU, slow from 72bfec1 | 15 min |
| power (tt only) | 42.1 min | | | 2d3e4dd CPU | 10 min |
| axon_alone | 9.8 min | 1.4 min | 14.2 min | 2d3e4dd CPU, slow from 72bfec1 | |
| level_shifter | 3.0 min | 0.4 min | 1.9 min | 2d3e4dd CPU | |
| soma | 10.4 min | 4.4 min | 17.4 min | 72bfec1 span | |
| threshold | 1.3 min | 1.3 min | 1.9 min | 72bfec1 span | 3 min |
| threshold_mc | 10 samples of under 0.1 min | | | 72bfec1 span | |
| quiet | 0.3 min | 0.5 min | 0.2 min | 72bfec1 span | 1 min |
| soma_ramp | 0.2 min | 0.1 min | 0.4 min | 72bfec1 span | |
| soma_ramp_long | 0.5 min | 0.3 min | 0.6 min | 72bfec1 span | |
| mirror | 0.1 min, and 50 mismatch samples | 0.1 min | 0.1 min | 72bfec1 span | 10 s |

The spikes, crosstalk and power benches miss their budgets and the 20-minute limit. All three simulate the whole neuron, about 530 compiled PSP devices with the three next-stage loads, and take about 500 time points a spike period at fast. A long step at a spike onset stops a run for good, so the tolerances cannot be eased (`doc/notes/integration.md`, "Where the whole-neuron CPU goes"). The later run took 114 minutes of wall time and failed on three time-outs (spikes at fast after 90 minutes, soma at tt and fast after 20 minutes) while scratch runs shared the cores, and every other row that it judged was met. The earlier run took 68 minutes. The time-outs are now 120, 150 and 40 minutes for the spikes, crosstalk and soma benches.
