# Crossings

The crossings harness runs each block's shortest bench once at the crossings of the specification's ranges, where the three CI corners do not reach. It runs outside CI because the whole set holds 74 cases, several of them whole-neuron runs of up to 45 minutes. Each case is one `signoff sim` run of `benches/crossings.toml` at one corner, with mismatch samples left out, and its run folder is kept under `build/crossings/runs/`. A run that crashes, that signoff voids or that prints no figure is recorded as a failure, as is a figure that misses a row of the specification.

## Running it

Run `make crossings` from the project root. It builds the counter for d_cosim, runs at most four ngspice jobs at once, rewrites this file with every case and exits non-zero when a case fails. To run part of the set, call the harness itself with one or more patterns of CORNER/BENCH:

```
tclsh benches/crossings.tcl -only ff_hot_wcs/mirror -only '*/quiet'
```

A case left out of a run is listed as not run. The limit column holds the rows of the specification that apply to the bench at that corner (rows held at fewer corners and rows of mismatch samples do not apply), and a missed stretch row is noted without failing the case.

## Cases

Every block bench (threshold, soma_ramp, level_shifter, axon_alone, mirror and quiet) runs at each corner below. A corner that moves only one supply keeps the other at its nominal value, and the slow and fast process corners keep their own passives (wcs and bcs) except where the passives are crossed.

| Corner | Conditions |
|---|---|
| sf_cold | sf, 0 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| sf_hot | sf, 70 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| fs_cold | fs, 0 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| fs_hot | fs, 70 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| ff_hot_low | ff, 70 C, VDDN 0.27 V, VDDL 1.20 V, bcs passives |
| ss_cold_high | ss, 0 C, VDDN 0.33 V, VDDL 1.20 V, wcs passives |
| ss_cold_apart_low | ss, 0 C, VDDN 0.27 V, VDDL 1.32 V, wcs passives |
| ss_cold_apart_high | ss, 0 C, VDDN 0.33 V, VDDL 1.08 V, wcs passives |
| ff_hot_apart_low | ff, 70 C, VDDN 0.27 V, VDDL 1.32 V, bcs passives |
| ff_hot_apart_high | ff, 70 C, VDDN 0.33 V, VDDL 1.08 V, bcs passives |
| ss_cold_bcs | ss, 0 C, VDDN 0.27 V, VDDL 1.08 V, bcs passives |
| ff_hot_wcs | ff, 70 C, VDDN 0.33 V, VDDL 1.32 V, wcs passives |

Two whole-neuron cases come from the design review. The spikes deck fixes its input current and its code lines, so the harness writes a copy of it for each case under `build/crossings/decks/` with those lines changed: `spikes_code7` sets code 7 and 0.9 nA and runs at slow, and `spikes_high_input` sets 0.9 nA at code 0 and runs at fast.

## Results

Run of 2026-12-23 at commit 56f7da0 with uncommitted changes. The figures come from the schematic (no layout exists yet), one run a case.

| Case | Bench | Figures | Limit | Result |
|---|---|---|---|---|
| sf_cold | threshold |  |  | not run |
| sf_cold | soma_ramp |  |  | not run |
| sf_cold | level_shifter |  |  | not run |
| sf_cold | axon_alone |  |  | not run |
| sf_cold | mirror |  |  | not run |
| sf_cold | quiet |  |  | not run |
| sf_hot | threshold |  |  | not run |
| sf_hot | soma_ramp |  |  | not run |
| sf_hot | level_shifter |  |  | not run |
| sf_hot | axon_alone |  |  | not run |
| sf_hot | mirror |  |  | not run |
| sf_hot | quiet |  |  | not run |
| fs_cold | threshold |  |  | not run |
| fs_cold | soma_ramp |  |  | not run |
| fs_cold | level_shifter |  |  | not run |
| fs_cold | axon_alone |  |  | not run |
| fs_cold | mirror |  |  | not run |
| fs_cold | quiet |  |  | not run |
| fs_hot | threshold |  |  | not run |
| fs_hot | soma_ramp |  |  | not run |
| fs_hot | level_shifter |  |  | not run |
| fs_hot | axon_alone |  |  | not run |
| fs_hot | mirror |  |  | not run |
| fs_hot | quiet |  |  | not run |
| ff_hot_low | threshold |  |  | not run |
| ff_hot_low | soma_ramp |  |  | not run |
| ff_hot_low | level_shifter |  |  | not run |
| ff_hot_low | axon_alone |  |  | not run |
| ff_hot_low | mirror |  |  | not run |
| ff_hot_low | quiet |  |  | not run |
| ss_cold_high | threshold |  |  | not run |
| ss_cold_high | soma_ramp |  |  | not run |
| ss_cold_high | level_shifter |  |  | not run |
| ss_cold_high | axon_alone |  |  | not run |
| ss_cold_high | mirror |  |  | not run |
| ss_cold_high | quiet |  |  | not run |
| ss_cold_apart_low | threshold |  |  | not run |
| ss_cold_apart_low | soma_ramp |  |  | not run |
| ss_cold_apart_low | level_shifter |  |  | not run |
| ss_cold_apart_low | axon_alone |  |  | not run |
| ss_cold_apart_low | mirror |  |  | not run |
| ss_cold_apart_low | quiet |  |  | not run |
| ss_cold_apart_high | threshold |  |  | not run |
| ss_cold_apart_high | soma_ramp |  |  | not run |
| ss_cold_apart_high | level_shifter |  |  | not run |
| ss_cold_apart_high | axon_alone |  |  | not run |
| ss_cold_apart_high | mirror |  |  | not run |
| ss_cold_apart_high | quiet |  |  | not run |
| ff_hot_apart_low | threshold |  |  | not run |
| ff_hot_apart_low | soma_ramp |  |  | not run |
| ff_hot_apart_low | level_shifter |  |  | not run |
| ff_hot_apart_low | axon_alone |  |  | not run |
| ff_hot_apart_low | mirror |  |  | not run |
| ff_hot_apart_low | quiet |  |  | not run |
| ff_hot_apart_high | threshold |  |  | not run |
| ff_hot_apart_high | soma_ramp |  |  | not run |
| ff_hot_apart_high | level_shifter |  |  | not run |
| ff_hot_apart_high | axon_alone |  |  | not run |
| ff_hot_apart_high | mirror |  |  | not run |
| ff_hot_apart_high | quiet |  |  | not run |
| ss_cold_bcs | threshold |  |  | not run |
| ss_cold_bcs | soma_ramp |  |  | not run |
| ss_cold_bcs | level_shifter |  |  | not run |
| ss_cold_bcs | axon_alone |  |  | not run |
| ss_cold_bcs | mirror |  |  | not run |
| ss_cold_bcs | quiet |  |  | not run |
| ff_hot_wcs | threshold |  |  | not run |
| ff_hot_wcs | soma_ramp |  |  | not run |
| ff_hot_wcs | level_shifter |  |  | not run |
| ff_hot_wcs | axon_alone |  |  | not run |
| ff_hot_wcs | mirror | code4_na 0.5289, inl_lsb 0.009375, dnl_lsb 0.007397, leak_pct 23.94, lsb_pa 122.3, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_wcs | quiet |  |  | not run |
| slow | spikes_code7 |  |  | not run |
| fast | spikes_high_input |  |  | not run |
