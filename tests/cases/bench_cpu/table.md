CPU time (user plus system) of each run of make test, read from /proc every 1 s. A process loses the CPU it spent after its last reading (at most 1 s), and a process that lived less than 1 s can be missed. Both count in the rest.

| Configuration | Bench | Corner or sample | Fault | CPU-minutes |
|---|---|---|---|---|
| neuron | logic | tt |  | 15.521 |
| neuron | power | tt |  | 30.833 |
| neuron | spikes | slow |  | 4.008 |
| neuron | spikes | tt |  | 5.058 |
| neuron | mirror | tt | dendrite_unit | 7.000 |
| All runs | | | | 62.421 |
| Rest: known-answer tests, builds, signoff, short processes | | | | 17.579 |
| make test | | | | 80.000 |

Over the limit (15 CPU-minutes a run, 30 for power): logic at tt (15.521 of 15), power at tt (30.833 of 30).
make test took 80.000 CPU-minutes, within the budget of 150.
