# Level shifter

## Design

The level shifter lifts the axon's spike (VDDN, 0.27 to 0.33 V) to the logic supply and drives the clock pin of the counter's toggle flop. Its core follows the Wilson current mirror of "A Subthreshold to Above-Threshold Level Shifter Comprising a Wilson Current Mirror" (Lutkemeier and Ruckert, IEEE Transactions on Circuits and Systems II, 2010). The sizes, the current limiter and the stages after the core are this project's own.

When `in` rises, the set device pulls `mirror_out` down and the Wilson device charges `wilson_out` from the diode node. The diode current is mirrored back onto `mirror_out`, so `wilson_out` charges at the current of the set device and the core never draws more than its input passes. When `in_b` rises, the reset device pulls `wilson_out` down against the same mirror, which lifts `mirror_out` and turns the Wilson device off. Neither steady state draws more than leakage.

`wilson_out` moves at the input current, which is a few nA at slow, so it cannot drive a logic gate directly. It only turns off the stacked pull-up of the node `level`, which a long NMOS stack on `in` then pulls down. The two never fight for longer than the input edge. A pair of pulsed helpers, gated by the first and second inverter, conducts for one inverter delay after the first inverter switches, so `level` snaps through the trip point instead of crawling at the input current.

The first inverter is the current limiter. Its pull-down runs through a device gated by `mirror_out`, which falls before `level` does, so it is already cut when `level` starts to fall at set. Its pull-up is a 1 um long PMOS, which bounds the crossover current while `level` rises slowly at reset. Two minimum inverters follow. The last one drives the flop clock pin and 5 fF of wire.

During power-up VDDL comes first while VDDN and both inputs are at 0 V. Capacitors from `level` and `second` to VDDL pull them up with the ramp before any device conducts. A leakage keeper on `wilson_out` has the set device's type and length at twice its width, so its off current holds `wilson_out` low at every corner as long as both inputs stay at 0 V.

## Ports

| Port | Supply | Function |
|---|---|---|
| `in` | VDDN | the axon's `spike` |
| `in_b` | VDDN | the axon's `spike_b`, never high together with `in` |
| `out` | VDDL | level-shifted spike, to the counter's clock pin |
| `vddl`, `vss` | | logic supply and ground |

Note that `in_b` must fall before `in` rises, and rise after it falls. While both are high, the set and reset devices fight through the mirror and the core draws twice the reset device's current. The reset device is short and narrow to keep the load on `spike_b` small for this reason.

## Results

All figures are from the schematic, with the `level_shifter` bench: a soma and its bank at code 7 with 0.9 nA from the bench mirror, the axon with `hold` low, and the level shifter loaded by the clock inverter of sg13g2_dfrbp_1 and 5 fF of wire. The tt, slow and fast columns use the corners of `signoff/neuron.toml`. The two columns with the supplies apart use ss at 0 C with VDDN 0.27 V and VDDL 1.32 V, and ff at 70 C with VDDN 0.33 V and VDDL 1.08 V. Each figure is the worst over the spikes in the record, and the delay ratio is the largest delay over the least width. The edge target is the project row `level_shifter_edge`, and the others are the plan's budgets.

| Figure | Target | tt | slow | fast | ss, 0.27 V, 1.32 V | ff, 0.33 V, 1.08 V |
|---|---|---|---|---|---|---|
| `edge_ns`, rising 10 to 90 % | 2.5 | 0.27 | 0.42 | 0.21 | 0.28 | 0.27 |
| `fall_ns` | | 0.20 | 0.46 | 0.14 | 0.17 | 0.21 |
| `delay_us` | 0.2 at tt | 0.128 | 4.63 | 0.0186 | 4.80 | 0.0175 |
| `width_us`, at the input | | 0.653 | 31.2 | 0.080 | 31.2 | 0.080 |
| `delay_ratio` | 0.3 | 0.197 | 0.148 | 0.233 | 0.154 | 0.218 |
| `energy_fj`, from VDDL | 60 at tt, 100 | 47.9 | 39.2 | 64.9 | 81.0 | 42.0 |
| `static_pa` | | 144 | 4.3 | 9650 | 10.4 | 9065 |
| `startup_pct` | 10 | 0.0001 | 0.0001 | 0.0002 | 0.0001 | 0.0002 |
| `startup_ramp_pct` | 10 | 4.4 | 8.7 | 2.0 | 7.2 | 2.4 |
| `iin_na`, mean input | | 0.876 | 0.300 | 0.903 | 0.299 | 0.903 |

The energy is the VDDL charge above the rest current, times VDDL, from the moment the input starts to move (`spike_b` falling through 90 % of VDDN or `spike` rising through 10 %, whichever is first) to twice that span after `spike` falls. The rest current is averaged over the last quarter of the quiet time before the first spike. At slow the bench mirror delivers only 0.30 nA on average while the soma fires, so the slow width is not the width at 0.9 nA. At fast the rest current is the off current of the long set device, carried once by the mirror and once by the diode, plus that of the stack on `level`.

The quiet bench with the whole neuron keeps `spike_l` below 0.0001 % of VDDL after power-up and below 1.1 % during the VDDL ramp at tt and fast (schematic). At slow its last run stopped in the initial operating point, with this cell and with the previous version of it, so the startup row is not measured there for this cell.

## Running it

Run the bench at one corner from the project root:

```
signoff sim signoff/neuron.toml level_shifter --corner slow
```

The deck writes `level_shifter.data`, and `benches/level_shifter_post.tcl` prints the figures. The post script fails when fewer than two whole spikes follow power-up, when `spike_l` does not rise within an input spike, or when any edge is missing. A last spike whose reset runs past the end of the record is left out. The bench simulates 1.5 ms, because the soma is held in reset until 0.53 ms and a slow-corner period is about 0.1 ms. It takes about 2.6 CPU-minutes at tt, 1.8 at fast and 0.5 at slow. `tests/test_level_shifter.tcl` checks the post script on written records.

## Design failures

| Seen | Cause | Fix | Run |
|---|---|---|---|
| A latch of cross-coupled PMOS behind a 0.3 uA limiter, switched by `wilson_out` and `mirror_out`, drew 875 fJ a spike at slow. | `mirror_out` stops at about 0.55 V at reset, where the Wilson device turns off, so the latch fought the limiter for 2 us. | Dropped the latch. `wilson_out` only turns off the pull-up of `level`. | scratch copy of the bench with a one-shot on VDDN in place of the soma, slow |
| A second Wilson core on the inverted inputs, driving the other side of the latch, drew 179 fJ at slow and 210 fJ at fast. | The two cores switch on the same input edge, so both latch inputs were high for about 0.5 us at slow. | Same as above. | same scratch bench, slow and fast |
| With `level` pulled down by the input alone, the first inverter drew 23 fC of crossover charge at tt (75 fJ a spike). | `level` falls at the input current, a few nA at slow, through the whole trip region. | The pulsed helpers, and the pull-down of the first inverter gated by `mirror_out`: 40 fJ. | same scratch bench, tt |
| `spike_l` reached 86 % of VDDL during the VDDL ramp at slow. | `mirror_out` is at 0 V during power-up, so the gated pull-down left `first` floating high. | A leakage pull-down on the gated node, and coupling capacitors on `level` and `second`: below 10 %, 8.7 % in the final cell. | same scratch bench, slow |
| At ss with VDDN 0.27 V and VDDL 1.32 V the energy was 293 fJ. | `wilson_out` tops out about 0.3 V below VDDL, and a single pull-up leaked enough to lift `level` into the first inverter's threshold after `in` fell and before `wilson_out` did. | The stacked pull-up and the 1 um long PMOS in the first inverter: 97 fJ, and 81 fJ with the soma. | same scratch bench, ss at 0 C with the supplies apart |
| With the axon whose input inverter is unstacked, the energy was 100.7 fJ at slow. | `spike_b` stayed at 0.19 to 0.22 V for about 10 us after `spike` rose, so the set and reset devices fought at about 11 nA. A 0.3/1 um reset device loaded `spike_b` with about 2.5 fF. | A 0.15/0.5 um reset device and a mirror ratio of 1: 39.2 fJ. | `level_shifter`, slow |
| With the smaller reset device, `wilson_out` rose to 1.16 V at fast while VDDL was up for 2 ms with VDDN at 0 V. | The reset device's leakage no longer exceeded that of the set device, so the mirror charged `wilson_out`. | The leakage keeper on `wilson_out`: 0.06 V at fast, with `level` held at VDDL at every corner. | scratch deck of the level shifter alone with both inputs at 0 V, fast |

## Limitations

The crossings of the specification's ranges other than the two with the supplies apart (sf and fs, fast and hot at 0.27 V, slow and cold at 0.33 V, passives against transistors) were not run. The startup ramp figure at slow (8.7 %) comes from capacitive coupling below about 0.45 V of VDDL, where no device conducts, and has little margin to its 10 % limit.

## Static current at fast (open, candidate not yet in the cell)

At rest at fast the cell draws 9.65 nA from VDDL. An operating point of the cell alone (ff, 0.33 V, 70 C, VDDL 1.32 V, `in` at 0 V and `in_b` at VDDN, schematic) put 3.5 nA in the set device, whose long channel gives it a low threshold, 3.45 nA in the copy of that current which the Wilson mirror carries through the diode, the Wilson device and the reset device, 1.56 nA in the stack on `level`, and about 1 nA in the short devices of the inverters. No size of a single lv NMOS beats this by current alone: with 1 V across it and W = 0.15 um, L = 0.13 um leaks 254 pA at fast and carries 54 pA at slow with 0.27 V on its gate, L = 1 um 3.5 nA and 6.9 nA, and two L = 4 um in series 0.92 nA and 3.7 nA.

A candidate cell returns each off current through a gate-source voltage below zero. It was built and run on a scratch copy of the cells. It is not in `cells/level_shifter.spice` yet, because the whole-neuron benches (spikes, crosstalk, power) have not run with it. Its changes against the present cell:

| Device | Present | Candidate |
|---|---|---|
| set device | source on vss | source on `in_b`, so it sees -VDDN on its gate at rest |
| sink of `in_b` | none | two 0.15/0.5 um NMOS in series on `in`, from `in_b` to vss, which carry the set current while `spike_b` is low |
| pull-down of `level` | two 0.15/1 um on `in` | two 0.15/0.13 um on `wilson_out` above one 0.15/0.5 um on `in` |
| first inverter pull-down | 0.3/0.13 um on `level`, 0.6/0.13 um on `mirror_out` | 0.15/0.13 um and 0.3/0.13 um, which cuts the crowbar at reset |
| NMOS helper, `second` pull-down, `out` pull-up | single minimum devices | two minimum devices in series each |

Every path from `in_b` to vss must contain a device on `in`. A sink gated by `wilson_out` alone latched, because `spike_b` then stayed low while `wilson_out` was high, and `wilson_out` cannot fall while `spike_b` is low.

Figures of the candidate, from `signoff sim` on the scratch copy (schematic, one run a corner, the supplies-apart corners of `benches/crossings.toml`):

| Figure | Target | tt | slow | fast | ss, 0.27 V, 1.32 V | ff, 0.33 V, 1.08 V |
|---|---|---|---|---|---|---|
| `edge_ns` | 2.5 | 0.50 | 0.78 | 0.39 | 0.50 | 0.50 |
| `delay_ratio` | 0.3 | 0.219 | 0.208 | 0.205 | 0.215 | 0.197 |
| `energy_fj` | 60 at tt, 100 | 50.0 | 38.3 | 69.6 | 84.1 | 43.7 |
| `static_pa` | | 22.5 | 2.6 | 589 | 6.5 | 483 |
| `startup_ramp_pct` | 10 | 4.3 | 8.6 | 1.4 | 7.2 | 1.6 |
| quiet `spike_line_ramp_peak_pct` | 10 | 0.55 | 1.15 | 0.52 | | |
| quiet VDDN `static_pa` | | 142 | 48.3 | 4396 | | |

The VDDL energy a spike of the whole neuron, estimated as `energy_fj` plus the static current times VDDL over the period (40 us at tt, 10 us at fast), comes to 51 fJ at tt and 77 fJ at fast, against 55 and 192 fJ by the same estimate for the present cell (47 and 247 fJ in its spikes bench). The cost is on VDDN: the sink leaks about 1.1 nA at fast through the axon's `spike_b` pull-up, so the neuron's static VDDN current at fast rises from 3.26 to 4.40 nA, about 4 fJ a spike at 100 kHz. The stacked `out` pull-up slows the output edge from 0.27 to 0.50 ns at tt, and a `level_shifter` run takes about 10% more CPU.

The attempts on the way, each on the scratch copy:

| Attempt | Change | Figures | Cause and fix |
|---|---|---|---|
| 1 | set device and `level` stack returned to `in_b`, a 0.15/2 um sink | fast delay 33.7 ns, delay ratio 0.43 | the `level` stack fought its pull-up into `in_b`, which rose to 0.1 V and starved the set device; gate the `level` pull-down by `wilson_out` |
| 2 | a strong sink gated by `wilson_out` | latched, `spike_b` held at 0 V | every path from `in_b` to vss needs a device on `in` |
| 3 | wider set device, weaker `level` pull-up, `level` pull-down to vss behind `wilson_out` | fast delay 22.6 ns | the sink limited the set current at fast |
| 4 | sink sizes, a 0.3/1 um `out` pull-up | fast delay 18.8 ns, energy 57.0 fJ at tt | the large pull-up's gate charge; stack two minimum devices |
| 5 | stacked `out` pull-up | 109.7 fJ at ss with VDDL 1.32 V | the 1 um `level` pull-down won the race against `mirror_out`; a 0.15/0.5 um device |
| 6 and 7 | first inverter pull-up variants | some runs at slow stopped with "timestep too small" at the reset edge of `first` and `level` | the narrower first inverter pull-down below |
| 8 | the candidate | the table above | |

Note that the stops of attempts 6 and 7 fell on the reset edge of `first` and `level` at slow and went away at 1 C and 2 C, so any change to the first inverter or the helpers must run at slow on both the level_shifter and the quiet bench.
