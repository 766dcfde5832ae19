# Bench CPU time

Every run is one ngspice thread at the project's options `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17`, every deck the same, and the whole-neuron benches are timed by counts of the neuron's own spikes (`doc/notes/integration.md`, "Benches timed by counts"). The plan's budget is at most 15 CPU-minutes a run (30 for the power bench), 150 CPU-minutes for all runs of CI together, and 100 minutes of wall time for the whole of CI on two cores.

The table is from the run of `.ci/run` in a clean clone of commit 4958b71 on 2026-12-24, on two cores (`taskset -c 0,1 .ci/run`, CI=true, an empty HOME, schematic). It exited 0 with SIGNOFF OPEN (35 of 36 items, the model not built) and took 125.5 minutes of wall time, 7529 s for the whole of `.ci/run`. Working runs of other changes shared the other six cores for most of it. `.ci/run` read each process's CPU from /proc every second and wrote the table below.

The budget is missed. All runs took 243.5 CPU-minutes, and the spikes, crosstalk and power runs are each over their own limit. The counts cut the spikes deck from 45.9 to 16.1 CPU-minutes at tt and the crosstalk deck from 51.8 to 23.2 against the clean-clone run of 2d3e4dd, and the spikes deck at fast from over 58.5 to 17.1. The machine of this run evaluates the compiled devices about 1.5 times slower than the one of the earlier figures (the same axon_alone deck took 236 and 359 CPU-seconds at tt). The crosstalk deck took 19.8, 21.5 and 19.8 CPU-minutes at tt, slow and fast, and the whole of CI 215.9, in a clean-clone run of d32f327 on five cores of the same machine an hour earlier, with the same crosstalk deck and circuits, so the shared cores cost up to a third more in this run. The `cpu` row of `signoff/pending` keeps the figures.

Generated: the table is copied from `build/bench_cpu/table.md` of that run, written by `.ci/bench_cpu.tcl`.

CPU time (user plus system) of each run of make test, read from /proc every 1 s. A process loses the CPU it spent after its last reading (at most 1 s), and a process that lived less than 1 s can be missed. Both count in the rest.

| Configuration | Bench | Corner or sample | Fault | CPU-minutes |
|---|---|---|---|---|
| neuron | axon_alone | fast |  | 7.816 |
| neuron | axon_alone | slow |  | 4.708 |
| neuron | axon_alone | tt |  | 7.421 |
| neuron | crosstalk | fast |  | 26.604 |
| neuron | crosstalk | slow |  | 26.350 |
| neuron | crosstalk | tt |  | 23.161 |
| neuron | flow | tt |  | 3.415 |
| neuron | level_shifter | fast |  | 3.650 |
| neuron | level_shifter | slow |  | 1.032 |
| neuron | level_shifter | tt |  | 6.791 |
| neuron | logic | tt |  | 0.012 |
| neuron | mirror | fast |  | 0.091 |
| neuron | mirror | slow |  | 0.119 |
| neuron | mirror | tt |  | 0.102 |
| neuron | mirror | tt_sample_1 |  | 0.150 |
| neuron | mirror | tt_sample_2 |  | 0.133 |
| neuron | mirror | tt_sample_3 |  | 0.131 |
| neuron | mirror | tt_sample_4 |  | 0.127 |
| neuron | mirror | tt_sample_5 |  | 0.125 |
| neuron | mirror | tt_sample_6 |  | 0.109 |
| neuron | mirror | tt_sample_7 |  | 0.136 |
| neuron | mirror | tt_sample_8 |  | 0.122 |
| neuron | mirror | tt_sample_9 |  | 0.128 |
| neuron | mirror | tt_sample_10 |  | 0.127 |
| neuron | mirror | tt_sample_11 |  | 0.130 |
| neuron | mirror | tt_sample_12 |  | 0.109 |
| neuron | mirror | tt_sample_13 |  | 0.123 |
| neuron | mirror | tt_sample_14 |  | 0.105 |
| neuron | mirror | tt_sample_15 |  | 0.114 |
| neuron | mirror | tt_sample_16 |  | 0.105 |
| neuron | mirror | tt_sample_17 |  | 0.099 |
| neuron | mirror | tt_sample_18 |  | 0.104 |
| neuron | mirror | tt_sample_19 |  | 0.101 |
| neuron | mirror | tt_sample_20 |  | 0.101 |
| neuron | mirror | tt_sample_21 |  | 0.103 |
| neuron | mirror | tt_sample_22 |  | 0.103 |
| neuron | mirror | tt_sample_23 |  | 0.105 |
| neuron | mirror | tt_sample_24 |  | 0.103 |
| neuron | mirror | tt_sample_25 |  | 0.119 |
| neuron | mirror | tt_sample_26 |  | 0.104 |
| neuron | mirror | tt_sample_27 |  | 0.108 |
| neuron | mirror | tt_sample_28 |  | 0.103 |
| neuron | mirror | tt_sample_29 |  | 0.106 |
| neuron | mirror | tt_sample_30 |  | 0.104 |
| neuron | mirror | tt_sample_31 |  | 0.125 |
| neuron | mirror | tt_sample_32 |  | 0.110 |
| neuron | mirror | tt_sample_33 |  | 0.112 |
| neuron | mirror | tt_sample_34 |  | 0.097 |
| neuron | mirror | tt_sample_35 |  | 0.149 |
| neuron | mirror | tt_sample_36 |  | 0.104 |
| neuron | mirror | tt_sample_37 |  | 0.103 |
| neuron | mirror | tt_sample_38 |  | 0.115 |
| neuron | mirror | tt_sample_39 |  | 0.122 |
| neuron | mirror | tt_sample_40 |  | 0.121 |
| neuron | mirror | tt_sample_41 |  | 0.123 |
| neuron | mirror | tt_sample_42 |  | 0.131 |
| neuron | mirror | tt_sample_43 |  | 0.133 |
| neuron | mirror | tt_sample_44 |  | 0.129 |
| neuron | mirror | tt_sample_45 |  | 0.113 |
| neuron | mirror | tt_sample_46 |  | 0.109 |
| neuron | mirror | tt_sample_47 |  | 0.116 |
| neuron | mirror | tt_sample_48 |  | 0.110 |
| neuron | mirror | tt_sample_49 |  | 0.098 |
| neuron | mirror | tt_sample_50 |  | 0.096 |
| neuron | power | tt |  | 36.869 |
| neuron | quiet | fast |  | 0.428 |
| neuron | quiet | slow |  | 0.962 |
| neuron | quiet | tt |  | 0.639 |
| neuron | soma | fast |  | 2.825 |
| neuron | soma | slow |  | 0.968 |
| neuron | soma | tt |  | 1.643 |
| neuron | soma_ramp | fast |  | 0.933 |
| neuron | soma_ramp | slow |  | 0.140 |
| neuron | soma_ramp | tt |  | 0.573 |
| neuron | soma_ramp_long | fast |  | 1.191 |
| neuron | soma_ramp_long | slow |  | 0.783 |
| neuron | soma_ramp_long | tt |  | 0.871 |
| neuron | soma_rest | slow |  | 5.623 |
| neuron | spikes | fast |  | 17.116 |
| neuron | spikes | slow |  | 21.076 |
| neuron | spikes | tt |  | 16.051 |
| neuron | threshold | fast |  | 4.791 |
| neuron | threshold | slow |  | 2.962 |
| neuron | threshold | tt |  | 2.940 |
| neuron | threshold_mc | tt_sample_1 |  | 0.077 |
| neuron | threshold_mc | tt_sample_2 |  | 0.083 |
| neuron | threshold_mc | tt_sample_3 |  | 0.086 |
| neuron | threshold_mc | tt_sample_4 |  | 0.089 |
| neuron | threshold_mc | tt_sample_5 |  | 0.067 |
| neuron | threshold_mc | tt_sample_6 |  | 0.072 |
| neuron | threshold_mc | tt_sample_7 |  | 0.066 |
| neuron | threshold_mc | tt_sample_8 |  | 0.100 |
| neuron | threshold_mc | tt_sample_9 |  | 0.059 |
| neuron | threshold_mc | tt_sample_10 |  | 0.086 |
| neuron | logic | tt | counter_first_stage | 0.000 |
| neuron | mirror | fast | dendrite_unit | 0.111 |
| neuron | mirror | slow | dendrite_unit | 0.152 |
| neuron | mirror | tt | dendrite_unit | 0.132 |
| All runs | | | | 237.588 |
| Rest: known-answer tests, builds, signoff, short processes | | | | 5.915 |
| make test | | | | 243.502 |

Over the limit (15 CPU-minutes a run, 30 for power): crosstalk at fast (26.604 of 15), crosstalk at slow (26.350 of 15), crosstalk at tt (23.161 of 15), power at tt (36.869 of 30), spikes at fast (17.116 of 15), spikes at slow (21.076 of 15), spikes at tt (16.051 of 15).
make test took 243.502 CPU-minutes, over the budget of 150.
