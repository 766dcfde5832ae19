# Spike counter flow

## Design

The spike counter (`rtl/spike_counter.sv`) is placed and routed by the stock OpenROAD flow of the PDK's ihp-sg13g2 platform. `flow/config.mk` sets the design, `flow/constraint.sdc` holds its constraints, and `flow/run.tcl` runs the flow in `build/flow/work`, times the routed design and writes the routed netlist for the power bench. Run it from the project root:

    tclsh flow/run.tcl

You need `FLOW_HOME` and `PDK_ROOT` set, and `make`, `yosys` and `openroad` on the path. The script sets `TMPDIR=/tmp` for yosys-abc and removes the work folder and the reports of an earlier run first, so every run starts from the RTL.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair at both extremes, with the sg13g2_stdcell Liberty at 1.08 V 125 C and 1.32 V -40 C |
| HOLD_SLACK_MARGIN | 0.1 ns | hold margin at the fast corner |
| FILL_CELLS | sg13g2_fill_1, 2, 4 and 8 | the platform default adds decap_4 and decap_8, which leak 0.4 and 0.8 nW each at typical |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| CTS_BUF_LIST | sg13g2_buf_2 | half the leakage of the default buf_4, and ample at 2 MHz |
| SYNTH_OPERATIONS_ARGS | -booth | replaces the flow's Kogge-Stone carry map by a ripple carry (the counter has no multiplier, so -booth does nothing) |
| NUM_CORES | 2 | |

## Constraints

The bench clock `clk` is 2 MHz. The toggle flop is clocked by the spike line, so `spike` is a second clock with a period of three `clk` periods, the least spike spacing. Both `spike` and `win` are asynchronous to `clk` and reach it through two-flop synchronisers. Each of these crossings keeps a bound (`set_max_delay -ignore_clock_latency`, 50 ns of wire and gates) and loses its hold check. The release of `rst_n` at the toggle flop is bounded in the same way against the spike clock. The tester lines `rst_n` and `shift` arrive 5 to 100 ns after the clock edge, and `sdo` is sampled 100 ns before the next one. A 5% derate, early and late, applies to cells and nets.

## Figures

The script prints each figure as `name = number`. It exits non-zero when the flow fails, a report is missing or a figure cannot be read.

| Figure | Source |
|---|---|
| route_violations | violations in the detailed router's DRC report, plus signal nets with two or more terminals and no wire in the final database |
| derate_pct | least early or late derate in the SDC written back by each timing session |
| setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns | worst slack in OpenSTA's path reports on the routed design with its SPEF, one corner's Liberty loaded at a time |
| decap_cells | decap instances in the final database |
| leakage_nw | sum of `cell_leakage_power` over every instance, from the typical Liberty (1.20 V, 25 C) |

The figure extraction is tested by `tests/test_flow.tcl` on the reports in `tests/cases/flow_*`.

The routed netlist is written to `build/flow/spike_counter_routed.spice` as `.subckt spike_counter clk rst_n spike win shift sdo VDD VSS`, with the pins of each cell in the order of the PDK's stdcell SPICE. Cells whose subcircuit holds no device (the fill cells) are left out. The file does not include the stdcell SPICE, so your deck or configuration must include it.

## Results

Run of `tclsh flow/run.tcl` on the RTL of this revision, 131 cells and 347 fill cells:

| Figure | Value |
|---|---|
| route_violations | 0 |
| derate_pct | 5.00 |
| setup_slow_ns | 49.48 |
| hold_slow_ns | 0.293 |
| setup_fast_ns | 49.79 |
| hold_fast_ns | 0.124 |
| decap_cells | 0 |
| leakage_nw | 23.03 |

The worst setup paths are the 50 ns bounds of the asynchronous crossings. The flow takes 86 to 97 s of wall time and the whole script 85 to 98 s, with 115 to 135 s of CPU time (user and system) on at most two cores.

The 20 flip-flops leak 10.2 nW of the 23.0 nW. The rest comes from 80 gates, 12 buf_1 (four port buffers and eight that split nets over the fanout limit) and five buf_2 in the clock tree.

The routed netlist was simulated idle at tt in ngspice (schematic of the routed cells, `signoff sim` of a private idle deck: VDDL ramp, reset pulse, clock stopped, window, shift and spike low). Its VDDL current at rest is 18.6 nA, 22.3 nW at 1.20 V and 27 C, within 4% of the Liberty sum.

## Failures

| Failure | Cause | Fix | Run |
|---|---|---|---|
| Recovery of `rst_n` at the toggle flop missed its 50 ns bound by 50.3 ns at slow. | A `set_max_delay` from an input port counts from the clock edge, so the port's 100 ns input delay used up the bound. | The bound is the input delay plus 50 ns. | first flow run, final report, slow |
| The script stopped while reading the stdcell SPICE. | A nested dictionary counter was incremented with `dict incr`, which takes one key only. | Count with `dict set`. | `tclsh flow/run.tcl` |
| The routed counter leaked 25.3 nW in Liberty, over its 20 nW budget. | The flow maps the 12-bit adder to a Kogge-Stone carry tree and builds the clock tree from buf_4. | Ripple carry through SYNTH_OPERATIONS_ARGS and a buf_2 clock tree, 23.0 nW. ABC's area script was tried and gave 25.1 nW, with more cells. | `tclsh flow/run.tcl` |
| The leakage is still 3 nW over the 20 nW budget. | The budget assumed about 50 gates beside the flops. The RTL needs about 80 after synthesis, and the flow adds port, fanout and clock buffers. | Open. | `tclsh flow/run.tcl` |
