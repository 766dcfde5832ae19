# Bench CPU time

Each bench run is one ngspice thread. The times below are the span from a run's deck to its last output file in the run of `.ci/run` in a clean clone of commit 11d8c6f on 2026-12-23 (schematic; project options `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`, and `reltol=3e-4` set by the spikes, crosstalk, axon_alone and power decks for themselves). During the first minutes more runs than cores shared the machine (the 50 mirror samples), so a short run's span can exceed its CPU time; the long runs had a core each for most of their span. The budget is the plan's: at most 20 CPU-minutes for any run, 160 for all runs together, and 30 minutes of wall time for the whole of CI.

| Bench | tt | slow | fast | Plan, one corner |
|---|---|---|---|---|
| spikes | 33.8 min | 12.0 min | over 60 min, stopped by its limit | 15 min |
| crosstalk | 12.1 min, stopped at 2.10 ms | 2.1 min, stopped at 2.17 ms | 41 s, stopped at 0.18 ms | 15 min |
| power (tt only) | 22.0 min | | | 10 min |
| soma | 7.1 min | 3.7 min | 11.9 min | |
| axon_alone | 7.8 min | 1.4 min | 11.5 min | |
| threshold | 1.3 min | 1.5 min | 2.0 min | 3 min |
| level_shifter | 2.6 min | 19 s | 1.8 min | |
| quiet | 17 s | 26 s | 13 s | 1 min |
| soma_ramp | 15 s | 4 s | 23 s | |
| soma_ramp_long | 29 s | 20 s | 40 s | |
| mirror | 4 s, and 50 mismatch samples | 4 s | 4 s | 10 s |

The spikes bench misses its budget at every corner and runs past the 20-minute limit at tt and fast, and the power bench runs past its budget at tt. Both simulate the whole neuron, whose level shifter swings its VDDL nodes in about 0.2 ns at every edge, so most time steps are a few ps long (`doc/notes/integration.md`). The crosstalk deck stops with "timestep too small" at every corner, so its spans are those of failed runs. The whole of CI took 61 minutes of wall time, over the 30-minute budget, and its spec check ended after 3600 s when the spikes run at fast reached its limit.
