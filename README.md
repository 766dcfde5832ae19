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

At the typical corner the whole neuron works in ngspice with every analog block as transistors and the counter's RTL co-simulated: at code 0 and 0.5 nA it fires at 56 kHz, the counter reads the 28 spikes of its 500 us window exactly, dendrite A at code 7 makes the next-stage soma fire 10 times, and a spike costs 9.4 fJ from VDDN. The weight sigma at code 4 is 2.6% over 50 mismatch samples, the weight INL stays below 0.02 LSB, and the other dendrites move A by 0.18% when they step from code 0 to 7. With the routed counter idle as transistors, the neuron and counter draw 30.2 nW from both supplies at 0.5 nA (29.7 nW of it from VDDL, mostly the counter's leakage), against the 40 nW of the specification. These figures come from the schematic, in the run named under the table below.

The slow and fast corners do not work yet. The threshold reference holds i_tr(0) at 46 pA at tt, but it reads 17 pA at slow and about 425 pA at fast (the threshold bench's search bracket in the same run, whose figures stop at code 4 there), because one MN_K unit needs 0.27 V of gate drive at slow and a negative one at fast to carry 40 pA (a DC sweep of one 0.15/0.13 um unit at each corner, `doc/notes/soma.md`). At slow the soma then fires once and stays high, and at fast the next-stage soma needs more current than a dendrite delivers. These rows, and the parts not built yet (layout, model, most planted faults, crossings, datasheet), are listed with their reasons in `signoff/pending`.

<!-- results: written by doc/results.tcl -->
Figures from the run of .ci/run in a clean clone of commit 0dbabac on 2026-12-23, which exited 0 after 18.5 min with SIGNOFF OPEN. A row's figure is its value at that corner; "no value" means the run printed none there. A figure is what the bench printed at the nominal corner, read from its logs, and where signoff voided a run its pending row says so. A row with mismatch samples shows signoff's own statistic over them at tt. Rows that hold at fewer corners show the other corners' figures as records. "schematic" means the leaves were simulated as written in cells/, with their estimated wire loads, and "configured" means a command bench (Icarus or the OpenROAD flow).

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| fires | at least 1 | 28 | 0 | 17 | schematic |
| count | at most 1 | 0 | 0 | 0 | schematic |
| energy | at most 40 fJ | 9.401 | no value | 38.47 | schematic |
| energy_typical | at most 15 fJ (stretch) | 9.401 | no value | 38.47 | schematic |
| function_typical | at least 1 | 10 | 0 | 0 | schematic |
| function | at least 1 | 10 | 0 | 0 | schematic |
| quiet | at most 0 | 0 | 0 | 0 | schematic |
| startup | at most 10 % | 6.71e-06 | 1.912e-07 | 0.0003015 | schematic |
| threshold_monotonic | at least 1 | 1 | 1 | no value | schematic |
| threshold_ratio | at least 3 | 7.105 | 2.996 | no value | schematic |
| weight_sigma | at most 0.04 | 0.02594 (sigma/mean of 50 samples) | 0.4983 | 0.5475 | schematic |
| weight_inl | at most 0.5 LSB | 0.004537 | 0.00143 | 0.01976 | schematic |
| leakage_fast | at most 2 % (stretch) | 1.263 | 0.1084 | 33.31 | schematic |
| crosstalk | at most 5 % | 0.1754 | no value | 0.3299 | schematic |
| power | at most 40 nW | 30.19 | no value | no value | schematic |
| model | at most 10 % | no value | no value | no value | |
| logic_failures | at most 0 | 0 | no value | no value | configured |
| logic_checks | at least 1 | 285 | no value | no value | configured |
| logic_reset | at most 0 | 0 | no value | no value | configured |
| flow_violations | at most 0 | 0 | no value | no value | configured |
| flow_derate | at least 5 % | 5 | no value | no value | configured |
| flow_setup_slow | at least 0 ns | 49.48 | no value | no value | configured |
| flow_hold_slow | at least 0 ns | 0.293 | no value | no value | configured |
| flow_setup_fast | at least 0 ns | 49.79 | no value | no value | configured |
| flow_hold_fast | at least 0 ns | 0.1239 | no value | no value | configured |
| slow_ramp | at least 1 | 28 | 0 | 18 | schematic |
| burst | at least 50 | 1.015 | -0.00794 | 23.06 | schematic |
| level_shifter_edge | at most 2.5 ns | 0.2 | no value | 0.2 | schematic |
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
| `make sim` | Builds the counter and runs the whole neuron at typical (the spikes bench), printing the rate, the counter's error, the energy a spike and the next-stage soma's spikes. |
| `make test` | Builds everything from source, runs the known-answer tests of the project's measurements, then `signoff run` on every configuration in `signoff/`, and prints the pending list. |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.md`. |

## Ports

| Port | Supply | Function |
|---|---|---|
| `in` | VDDN | membrane, input current from the pixel cluster |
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
