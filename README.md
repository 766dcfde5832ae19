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

RESULTS_TABLE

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
