# Bench CPU time

Each bench run is one ngspice thread, so its wall time in a full `signoff run signoff/neuron.toml` on the 8-core machine is close to its CPU time. The times below are the span from a run's deck to its last output file in the run of `.ci/run` in a clean clone of commit 5cdd22c on 2026-12-22 (schematic, options `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`, the power bench with abstol 1e-14 and chgtol 1e-16), against the plan's budget for one corner.

| Bench | tt | slow | fast | Plan, one corner |
|---|---|---|---|---|
| spikes | 20.3 min | 8.2 min | 9.4 min | 4 min |
| quiet | 9 s | 13 s | 6 s | 1 min |
| threshold | 2.2 min | 17 s | 3.5 min | 3 min |
| mirror | 3 s, and 50 mismatch samples of about 3 s | 3 s | 2 s | 10 s |
| crosstalk | 22.3 min | 27 s (the run voids early) | 7.5 min | 8 min |
| power (outside CI, `make power`) | over 60 min, not finished | | | 5 min |
| level_shifter | 6 s | 5 s | 5 s | |
| soma_ramp | 7 s | 1 s | 13 s | |
| axon_alone | 2.0 min | 1.5 min | 2.0 min | |
| logic | under 1 s, no corner | | | 1 min |
| flow | 1.5 min, no corner | | | 10 min |

The whole-neuron benches run four to five times over the plan's budget at tt. The tight current and charge tolerances cause it (`doc/notes/integration.md`): at the defaults the whole neuron stops with "timestep too small" at a spike onset. Slow and fast run faster because the neuron fires less or not at all there.

The clean-clone run of `.ci/run` started at 23:50 and had finished every bench but power by 00:16, 26 min on 8 cores. Power then ran alone for over 60 min of CPU without finishing. The routed counter adds 131 cells as transistors to every step of the whole neuron. So the power bench runs outside CI (`make power`), its row stands in `signoff/pending`, and CI's wall time is set by the crosstalk bench at tt, about 25 min.
