# Bench CPU time

Each bench run is one ngspice thread, so its wall time in a full `signoff run signoff/neuron.toml` on the 8-core machine is close to its CPU time. The times below are the span from a run's deck to its last output file in the run of `.ci/run` in a clean clone of commit 0dbabac on 2026-12-23 (schematic, options `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`, the power bench with reltol 3e-4), against the plan's budget for one corner. One more ngspice run of the power deck shared the machine for the first 9 minutes of that run.

| Bench | tt | slow | fast | Plan, one corner |
|---|---|---|---|---|
| spikes | 13.3 min | 9.5 min | 9.8 min | 4 min |
| quiet | 11 s | 15 s | 7 s | 1 min |
| threshold | 2.3 min | 19 s | 3.6 min | 3 min |
| mirror | 3 s, and 50 mismatch samples of at most 4 s each | 3 s | 3 s | 10 s |
| crosstalk | 11.8 min | 17 s (the run voids early) | 6.5 min | 8 min |
| power (tt only) | 15.7 min | | | 5 min |
| level_shifter | 16 s | 13 s | 14 s | |
| soma_ramp | 6 s | 1 s | 15 s | |
| axon_alone | 2.1 min | 1.8 min | 2.0 min | |
| logic | under 1 s, no corner | | | 1 min |
| flow | 1.8 min, no corner | | | 10 min |

The whole `.ci/run` took 18.5 min of wall time on 8 cores, 17.1 min of it in the spec check of `signoff run`. The power bench at tt sets that time. It simulates the routed counter's 1254 transistors beside the neuron, so every time step costs about nine times what the neuron alone costs, and it runs three to four times over the plan's budget even at 0.8 ms of simulated time (`doc/notes/integration.md`). The spikes bench at tt still runs three times over its budget, and the crosstalk bench one and a half times. Their tight current and charge tolerances cause it: at the defaults the whole neuron stops with "timestep too small" at a spike onset. Every run stays under the plan's 20 CPU-minutes.
