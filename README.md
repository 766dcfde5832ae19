# tsuru-dendrite

tsuru-dendrite is a spiking-neuron IP for event-based vision sensors in IHP SG13G2. A pixel cluster injects its current into the membrane of a Morris-Lecar soma, which fires once that current exceeds a threshold current set by the width of its discharge transistor MN_K. A 3-bit code trims that width, and it is the only trim of the die. Each spike drives the axon, whose PMOS mirror transistor M3 copies a charge packet into three dendrites. A dendrite is a 3-bit common-centroid PMOS unit array on the gate of M3, so it delivers g(W) times the axon current plus a leakage i_L(W) into a soma of the next layer. A level shifter lifts each spike to the logic supply, where a 12-bit counter measures the rate in production test.

The neuron runs from VDDN (0.27 to 0.33 V, every device in weak inversion) and the logic from VDDL (1.08 to 1.32 V), over 0 to 70 C. The design follows "Revisiting the Ultra-Low Power Electronic Neuron Towards a Faithful Biomimetic Behavior" (threshold shift by the width of MN_K in sections II.A and III.A, the dendrite model in section II.B).

```
            vddn                                             vddl
  in ──► [soma + threshold_bank] ──► [axon] ──spike/spike_b──► [level_shifter] ──► spike_l ──► [spike_counter] ──► sdo
  (membrane)   ▲ thr[2:0], ibias       │ vp (gate of M3), hold                                 clk rst_n win shift
                                       ├──► [dendrite A] ──┐
                                       ├──► [dendrite B] ──┼──► [test_mux] ──► den_a den_b den_c (next-layer somas)
                                       └──► [dendrite C] ──┘        │   └────► test_o (analog pin)
                                                 test_i ────────────┘ (into vp in test mode)
```

## Results

The redesigned neuron works at all three corners on the schematic in the clean-clone run named under the table. At tt and 0.5 nA it fires at 68 kHz, the counter reads the 12 spikes of its window exactly, dendrite A at code 7 fires the next-stage soma 4 times in that window, and a spike costs 10.3 fJ from VDDN and 47 fJ from VDDL. At slow it fires at 10 kHz (24 spikes, counted exactly, 4 next-stage spikes, 8.4 fJ). At fast it fires at 100 kHz (12 spikes, counted exactly, 8 next-stage spikes, 28.9 fJ). Code 7 on dendrites B and C moves dendrite A's current by 0.04%, 0.09% and 0.53% at tt, slow and fast. The threshold rises monotonically with code at every corner (ratio 7.4 to 8.0, i_tr(0) of 39, 7.3 and 93 pA at tt, slow and fast), the weight sigma is 2.8% over 50 samples, the weight INL stays below 0.01 LSB, a ten-spike burst after 40 ms of silence delivers 57 to 95% of ten steady packets, and the neuron and the routed counter draw 30.7 nW at tt with the counter idle, that is with `clk` stopped and `win` and `shift` low.

Each open item stands in `signoff/pending`:
- **Threshold code order under mismatch.** The threshold_mismatch record runs one copy with its code stepped over ten mismatch samples at tt. It reads 0.6: four samples sink less at one code step, three of them from code 3 to code 4.
- **The membrane at slow.** The membrane sits at VDDN for much of each period, because the sensing inverter is slow there and the spike lasts almost 40 us. The bench mirror therefore delivers 0.15 nA on average instead of 0.5 nA, and the rate at slow hardly depends on the input.
- **VDDL energy.** A spike at fast takes 247 fJ from VDDL, against the plan's 100 fJ. Most of it is the level shifter's static current at fast. A candidate cell that returns its off currents through `spike_b` meets the shifter's rows on a scratch copy, and its whole-neuron runs are still to come (doc/notes/level_shifter.md).
- **Budgets and CPU.** Several of the plan's block budgets are missed. CI took 243.5 CPU-minutes and 125.5 minutes on two cores in the run named under the table, against the plan's 150 CPU-minutes and 100 minutes, and the spikes, crosstalk and power runs are over their own limits (doc/bench_cpu.md).
- **Crossings.** `make crossings` ran all 74 cases once. 69 pass, three stop with "timestep too small", and two are voided by the settled check of dendrite A at slow supply (doc/crossings.md).

The whole-neuron decks stopped with "timestep too small" wherever a long step met a spike onset, because ngspice does not recover a failed Newton step of the kit's compiled devices (doc/notes/integration.md). Every deck therefore runs at the project's reltol of 1e-4. The whole-neuron benches are timed by counts of the neuron's own spikes, not by records fixed for the slow corner: each settles for 24 spikes (16 in the power bench and after the crosstalk code step) and then takes a window of whole periods that holds at least three whole periods of dendrite A's load (in the spikes bench 12 periods at tt and fast and 24 at slow). Every counted phase has a cap, and a run that reaches it fails.

<!-- results: written by doc/results.tcl -->
Figures from the run of .ci/run in a clean clone of commit 4958b71 on 2026-12-24, on two cores. A figure is what the bench printed in its nominal run at that corner, read from its logs. A row with mismatch samples shows signoff's own statistic over them, and at its other corners the bench's figure under its own name. "void" marks a run that signoff voided (for example for an ngspice error, a failed measure that other figures rest on, or a failed post script), whatever it printed. "no value" means the run printed no number for the figure, and "not run" means the bench has no run at that corner. Rows that hold at fewer corners show the other corners' figures as records. "schematic" means the leaves were simulated as written in cells/, with their estimated wire loads, and "configured" means a command bench (Icarus or the OpenROAD flow).

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| fires | at least 1 | 12 | 24 | 12 | schematic |
| count | at most 1 | 0 | 0 | 0 | schematic |
| energy | at most 40 fJ | 10.3 | 8.391 | 28.87 | schematic |
| energy_typical | at most 15 fJ (stretch) | 10.3 | 8.391 | 28.87 | schematic |
| function_typical | at least 1 | 4 | 4 | 8 | schematic |
| function | at least 1 | 4 | 4 | 8 | schematic |
| quiet | at most 0 | 0 | 0 | 0 | schematic |
| startup | at most 10 % | 6.771e-7 | 3.073e-8 | 8.886e-5 | schematic |
| threshold_monotonic | at least 1 | 1 | 1 | 1 | schematic |
| threshold_ratio | at least 3 | 7.94 | 7.951 | 7.379 | schematic |
| weight_sigma | at most 0.04 | 0.02807 (sigma/mean of 50 samples) | 0.4979 (code4_na) | 0.527 (code4_na) | schematic |
| weight_inl | at most 0.5 LSB | 0.008683 | 0.007814 | 0.009228 | schematic |
| leakage_fast | at most 2 % (stretch) | 0.4458 | 0.03177 | 19.84 | schematic |
| crosstalk | at most 5 % | 0.0421 | 0.09419 | 0.5279 | schematic |
| power | at most 40 nW | 30.67 | not run | not run | schematic |
| model | at most 10 % | not run | not run | not run |  |
| logic_failures | at most 0 | 0 | not run | not run | configured |
| logic_checks | at least 1 | 285 | not run | not run | configured |
| logic_reset | at most 0 | 0 | not run | not run | configured |
| flow_violations | at most 0 | 0 | not run | not run | configured |
| flow_derate | at least 5 % | 5 | not run | not run | configured |
| flow_setup_slow | at least 0 ns | 49.48 | not run | not run | configured |
| flow_hold_slow | at least 0 ns | 0.293 | not run | not run | configured |
| flow_setup_fast | at least 0 ns | 49.79 | not run | not run | configured |
| flow_hold_fast | at least 0 ns | 0.1239 | not run | not run | configured |
| slow_ramp | at least 1 | 33 | 5 | 49 | schematic |
| slow_ramp_long | at least 1 | 33 | 5 | 49 | schematic |
| reset_depth | at most 33.3 % | -17.65 | -0.8476 | -8.417 | schematic |
| spike_end_sink | at least 2 nA | 49.81 | 7.546 | 41.31 | schematic |
| edge_free_sink | at least 2 nA | not run | 8295 | not run | schematic |
| bootstrap_bleed | at most 20 pA | not run | 1.808 | not run | schematic |
| rate_slow | at least 8 kHz | 66.66 | 10.19 | 100.4 | schematic |
| rate_fast | at most 250 kHz | 66.66 | 10.19 | 100.4 | schematic |
| rate_fast_high_input | at most 450 kHz | 108.7 | 10.95 | 176.4 | schematic |
| threshold_ratio_plan | at least 4 | 7.94 | 7.951 | 7.379 | schematic |
| threshold_mismatch | at least 1 (stretch) | 0.6 (mean of 10 samples) | not run | not run | schematic |
| threshold_fast | at most 250 pA | 39.06 | 7.29 | 92.95 | schematic |
| burst | at least 50 | 95.35 | 57.24 | 87.05 | schematic |
| level_shifter_edge | at most 2.5 ns | 0.2703 | 0.423 | 0.2132 | schematic |
<!-- end of results -->

## Design

The soma holds the membrane charge on a MIM capacitor. An inverter senses the membrane, and a PMOS pair feeds back from VDDN until the spike output `out` rises. The discharge transistor MN_K ends the spike with a gate drive beyond VDDN: two gate delays after `out` rises, a MIM capacitor lifts `vk`, the gate of every MN_K unit, above VDDN, because at the slow corner an lv NMOS with only VDDN on its gate carries less than the input current. `vk` stays lifted for two gate delays after `out` falls, and a kick capacitor from `out` pulls the membrane down on that edge, so every spike resets the membrane deep and removes a charge set by capacitor ratios. Between spikes `vk` rests at the gate voltage of a four-stack replica of the MN_K unit, which carries the 40 pA reference from `ibias`, so at code k the bank sinks (k+1) times the reference wherever the replica has headroom. Off branches of the bank open their drain and source switches and are lifted to VDDN, so they stay off both at rest and while `vk` is bootstrapped. The `reset` input holds the membrane low while VDDN ramps, which is the spike end that needs no edge.

The axon buffers the spike and draws a charge packet out of `vp`, the gate of the diode-connected mirror M3 (four units). The packet comes from a MIM capacitor that is reset to vss, joined to `vp` and then pumped down by VDDN, so `vp` may go below vss where M3 needs the whole supply. After a silence `vp` drifts towards VDDN, so at each spike a comparator against a replica level biased from `ibias` fires a second, larger pump while `vp` is above that level. M3 restores `vp` with the mirror time constant, and each dendrite unit on `vp` copies the M3 current into its load. Units are 0.2/20 um lv PMOS, each its own instance, placed common-centroid with dummies, and each bit's code switch sits at the unit sources, so its gate tunnelling never reaches the load. Every path that can leak out of `vp` or into `test_o` is a T-switch whose middle node is held at VDDN while it is off.

The level shifter is a current-limited Wilson current mirror after "A Subthreshold to Above-Threshold Level Shifter Comprising a Wilson Current Mirror" (IEEE Transactions on Circuits and Systems II, 2010). The spike charges the Wilson node at its own current, which turns off the pull-up of a level node, and the first inverter of the output buffer is current-limited, so neither steady state draws more than leakage. The axon makes `spike_b` as the NOR of its own input and `spike`, so the set and reset paths never fight. The counter synchronises a toggle of the spike to the 2 MHz bench clock and counts the toggles inside the synchronised window. Its read-out sequence is in `rtl/spike_counter.md`.

Design failures met on the way, each with its cause and fix, are in `doc/notes/`. The review of the plan, with the bench or test that covers each case, is in `doc/design_review.rst`.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, tclsh with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Builds the counter and runs the whole neuron at typical (the spikes bench), printing the rate, the counter's error, the energy a spike and the next-stage soma's spikes. It takes about 20 minutes. |
| `make test` | Builds everything from source, runs the known-answer tests of the project's measurements, then `signoff run` on every configuration in `signoff/`, and prints the pending list. It took 125 minutes on two cores (doc/bench_cpu.md). |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.md`. |

## Ports

| Port | Supply | Function |
|---|---|---|
| `in` | VDDN | membrane, input current from the pixel cluster. The rate and energy figures above hold with only the drain of the benches' input mirror (a 0.3/3 um PMOS) on `in`. Capacitance added there lowers the rate and raises the energy a spike, most at fast. |
| `ibias` | VDDN | 40 pA threshold reference, sourced into the pin and carried by the replica of MN_K; the axon also takes its voltage for the clamp of `vp` |
| `reset` | VDDL | high holds the membrane at vss and lifts `vk`; hold it high until VDDN is up and for at least 50 us after, then release it |
| `thr0` to `thr2` | VDDL | threshold code, bit i weighs 2^i |
| `wa0` to `wc2` | VDDL | weight codes of dendrites A, B and C |
| `den_a`, `den_b`, `den_c` | VDDN | dendrite outputs, each into a next-layer membrane |
| `sel_a`, `sel_b`, `sel_c` | VDDL | test mode: route one dendrite to `test_o` and `test_i` into `vp` |
| `test_i`, `test_o` | VDDN | analog test pins |
| `spike_l` | VDDL | level-shifted spike, to the counter |
| `vddn`, `vddl`, `vss` | | supplies |

## Files

| Folder | Holds |
|---|---|
| `cells/` | one SPICE subcircuit a leaf, and the top `neuron` |
| `benches/` | ngspice decks, bench-only cells, and the Tcl measurements that their post scripts run |
| `rtl/`, `tb/` | the spike counter, its synthesis script, its self-checking bench and reset test |
| `signoff/` | `neuron.toml`, the locked limits, and `pending` |
| `doc/` | the review table, design notes and the bench CPU table |
| `tests/` | known-answer tests of the measurements; `tests/cases/` holds their inputs |
