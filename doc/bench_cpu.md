# Bench CPU time

Each bench run is one ngspice thread, so its wall time in a full `signoff run signoff/neuron.toml` on the 8-core machine is close to its CPU time. The times below are the span from a run's deck to its last output file in the second full run of 2026-12-22 (schematic, options `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`), against the plan's budget for one corner.

| Bench | tt | slow | fast | Plan, one corner |
|---|---|---|---|---|
| spikes | 19.7 min | 8.1 min | 9.3 min | 4 min |
| quiet | 9 s | 14 s | 7 s | 1 min |
| threshold | 2.2 min | 17 s | 3.4 min | 3 min |
| mirror | 3 s, 50 mismatch samples 3 s each | 3 s | 3 s | 10 s |
| crosstalk | 21.6 min | 25 s (the run voids early) | 7.4 min | 8 min |
| power | POWER_TIME | | | 5 min |
| level_shifter | 6 s | 5 s | 6 s | |
| soma_ramp | 6 s | 1 s | 13 s | |
| axon_alone | 1.9 min | 1.4 min | 1.9 min | |
| logic | under 1 s, no corner | | | 1 min |
| flow | 1.5 min, no corner | | | 10 min |

The whole-neuron benches run four to five times over the plan's budget at tt. The tight current and charge tolerances cause it (`doc/notes/integration.md`): at the defaults the whole neuron stops with "timestep too small" at a spike onset. Slow and fast run faster because the neuron fires less or not at all there.

CI_TIME
