# Bench CPU time

Each bench run is one ngspice thread. The times below are the span from a run's deck to its last output file in the run of `.ci/run` in a clean clone of commit 72bfec1 on 2026-12-23 (schematic). The project options are `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`, and the spikes and axon_alone decks set `reltol=3e-4` for themselves. During the first minutes more runs than cores shared the machine (the 50 mirror samples and the 10 threshold_mc samples), so a short run's span can exceed its CPU time. The long runs had a core each for most of their span. The budget is the plan's: at most 20 CPU-minutes for any run, 160 for all runs together, and 30 minutes of wall time for the whole of CI.

| Bench | tt | slow | fast | Plan, one corner |
|---|---|---|---|---|
| spikes | 34.4 min | 12.1 min | 59.7 min | 15 min |
| crosstalk | 39.2 min | 21.3 min | 65.5 min | 15 min |
| power (tt only) | 29.6 min | | | 10 min |
| soma | 10.4 min | 4.4 min | 17.4 min | |
| axon_alone | 7.8 min | 1.4 min | 11.6 min | |
| threshold | 1.3 min | 1.3 min | 1.9 min | 3 min |
| threshold_mc | 10 samples of under 0.1 min | | | |
| level_shifter | 2.6 min | 0.5 min | 1.8 min | |
| quiet | 0.3 min | 0.5 min | 0.2 min | 1 min |
| soma_ramp | 0.2 min | 0.1 min | 0.4 min | |
| soma_ramp_long | 0.5 min | 0.3 min | 0.6 min | |
| mirror | 0.1 min, and 50 mismatch samples | 0.1 min | 0.1 min | 10 s |

The spikes, crosstalk and power benches miss their budgets and the 20-minute limit. All three simulate the whole neuron. The level shifter swings its VDDL nodes in about 0.2 ns at every edge, so most time steps there are a few ps long. A long step at a spike onset stops a run for good (`doc/notes/integration.md`), so the crosstalk and power decks run at the project's reltol of 1e-4. The whole of CI took 68 minutes of wall time, over the 30-minute budget.
