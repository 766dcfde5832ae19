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

<!-- results: written by doc/results.tcl -->
Figures from a test. A row's figure is its value at that corner; a row that holds at fewer corners shows "not run" at the others. "schematic" means the leaves were simulated as written in cells/, with their estimated wire loads, and "configured" means a command bench (Icarus or the OpenROAD flow).

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| fires | at least 1 | not run | not run | not run | |
| count | at most 1 | not run | not run | not run | |
| energy | at most 40 fJ | not run | not run | not run | |
| energy_typical | at most 15 fJ (stretch) | not run | not run | not run | |
| function_typical | at least 1 | not run | not run | not run | |
| function | at least 1 | not run | not run | not run | |
| quiet | at most 0 | not run | not run | not run | |
| startup | at most 10 % | not run | not run | not run | |
| threshold_monotonic | at least 1 | not run | not run | not run | |
| threshold_ratio | at least 3 | not run | not run | not run | |
| weight_sigma | at most 0.04 | not run | not run | not run | |
| weight_inl | at most 0.5 LSB | not run | not run | not run | |
| leakage_fast | at most 2 % (stretch) | not run | not run | not run | |
| crosstalk | at most 5 % | not run | not run | not run | |
| power | at most 40 nW | not run | not run | not run | |
| model | at most 10 % | not run | not run | not run | |
| logic_failures | at most 0 | 0 | not run | not run | configured |
| logic_checks | at least 1 | 285 | not run | not run | configured |
| logic_reset | at most 0 | 0 | not run | not run | configured |
| flow_violations | at most 0 | not run | not run | not run | |
| flow_derate | at least 5 % | not run | not run | not run | |
| flow_setup_slow | at least 0 ns | not run | not run | not run | |
| flow_hold_slow | at least 0 ns | not run | not run | not run | |
| flow_setup_fast | at least 0 ns | not run | not run | not run | |
| flow_hold_fast | at least 0 ns | not run | not run | not run | |
| slow_ramp | at least 1 | not run | not run | not run | |
| burst | at least 50 | not run | not run | not run | |
| level_shifter_edge | at most 2.5 ns | not run | not run | not run | |
<!-- end of results -->

## Design

The soma holds the membrane charge on a MIM capacitor. An inverter senses the membrane and a long PMOS feeds back from VDDN, so the membrane snaps to VDDN once it passes the inverter's trip point. The discharge transistor MN_K then ends the spike. Its gate node `vk` rests at the gate voltage of a diode-connected replica of one MN_K unit, which carries the 40 pA reference from `ibias`, so at code k the bank sinks (k+1) times the reference. During a spike a long PMOS charges C_K from the spike output, which turns MN_K fully on. This DC path ends the spike even when the supply ramps slowly, where a coupling capacitor alone would leave the soma latched high.

The axon buffers the spike and draws a charge packet out of `vp`, the gate of the diode-connected mirror M3 (four units). The packet comes from a 5 fF MIM capacitor that is reset to vss, joined to `vp` and then pumped down by VDDN, so `vp` may go below vss where M3 needs the whole supply. M3 restores `vp` with the mirror time constant, and each dendrite unit on `vp` copies the M3 current into its load. Units are 0.2/20 um lv PMOS, each its own instance, placed common-centroid with dummies. Every path that can leak out of `vp` or into `test_o` is a T-switch whose middle node is held at VDDN while it is off, so its leakage flows into `vp` rather than out of it.

The level shifter pulls its internal node down directly with the spike and resets it with a mirror of the `spike_b` current that is cut once the node is back high, so it draws only leakage in either state. The counter synchronises a toggle of the spike to the 2 MHz bench clock and counts the toggles inside the synchronised window. Its read-out sequence is in `rtl/spike_counter.md`.

Design failures met on the way, each with its cause and fix, are in `doc/notes/`. The review of the plan, with the bench or test that covers each case, is in `doc/design_review.rst`.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, tclsh with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Builds the counter and runs the whole neuron at typical (the spikes bench), printing the rate, the counter's error, the energy a spike and the next-stage soma's spikes. |
| `make test` | Builds everything from source, runs the known-answer tests of the project's measurements, then `signoff run` on every configuration in `signoff/`, and prints the pending list. |

## Ports

| Port | Supply | Function |
|---|---|---|
| `in` | VDDN | membrane, input current from the pixel cluster |
| `ibias` | VDDN | 40 pA threshold reference, sunk into the replica of MN_K |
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
