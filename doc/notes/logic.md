# Spike counter and co-simulation

## Level shifter

The level shifter is a current-limited Wilson-mirror cell, described with its results and design failures in `doc/notes/level_shifter.md`. The earlier cut-mirror cell, whose results stood here, was replaced because the specification names the Wilson-mirror circuit and because it drew 195 fJ a spike from VDDL in the whole neuron while its inputs overlapped.

## Spike counter

The RTL, its registers and the read-out sequence are described in the Spike counter document beside the source. The self-checking testbench compares every count with a reference that counts a spike when the first clock edge after it falls between the first clock edges after the window's rise and fall. It covers a 1.5 us spike spacing with the phase swept in 5 ns steps, trains swept across both window edges, narrow and wide spikes, random spacing, back-to-back windows, spikes outside the window, a shift asserted inside the window, a shift at the earliest allowed edge and later, and saturation at 4095 and beyond. A counter whose edge detect samples the first synchroniser stage fails 100 of the 285 checks, because it counts one clock early against the window.

### How the count is read

Deassert `win`, keep `shift` low through the first five rising clock edges after that, then assert `shift` on a falling clock edge. Sample `sdo` before each of the next 12 rising edges: the first sample is bit 11 and the twelfth is bit 0. In ngspice benches, `counter_read::count` in `benches/counter_read.tcl` does this from a wrdata file written with `wr_singlescale` and `wr_vecnames`. It finds the rising clock edges at which `shift` is above half the supply, samples `sdo` at the falling clock edge before each of the first 12 of them, and builds the count MSB first. It fails when fewer than 12 such edges exist, when `sdo` sits between 30% and 70% of the supply (an unknown bit from the co-simulation lands at half the supply), or when a column is missing or not numeric.

## Co-simulation

`benches/counter_cosim.spice` bridges the VDDL lines at half the supply into the RTL under Icarus (d_cosim, `ivlng`) and drives `sdo` back through 1 kOhm. The deck defines the d_cosim model with the compiled file under `$ROOT/build/cosim`, which signoff replaces with the project root. The `counter_demo` deck sends 13 pulses of 2 us, 5 us apart, through the level shifter into the counter, reads the count from the shifted-out bits with `counter_read::count`, and counts the pulses on the level shifter's input inside the window.

| Corner | pulses | count | count_error |
|---|---|---|---|
| tt | 13 | 13 | 0 |
| slow | 13 | 0 | 13 |
| fast | 13 | 13 | 0 |

At slow the level shifter does not switch, as in its own bench.

## Synthesis

`rtl/synth.tcl` maps the counter onto the typical sg13g2_stdcell library with the platform's don't-use cells left out, and writes `build/rtl/spike_counter.spice`, a subcircuit `spike_counter clk rst_n spike win shift sdo VDD VSS` that includes the kit's stdcell SPICE itself. The netlist holds 102 cells: 20 sg13g2_dfrbpq_1 flops and 82 gates. The `counter_idle` deck ramps VDDL, pulses reset and stops the clock. Its VDDL current at rest is 14.8 nA at tt (17.7 nW), schematic, with sdo held low.

## Design failures

| Failure | Cause | Fix | Run |
|---|---|---|---|
| A first level shifter (input current mirrored onto the output node, a PMOS gated by the output limiting the input branch) held its node at 0.87 V at tt and never switched at slow. | The limiter regulates the node to VDDL less two source-gate voltages, so the swing never completes and the next inverter conducts. | Replaced by a delayed cut of the input branch and a hold current from the cut switch's leakage. | trial deck, tt and slow |
| The second version drew 274 fJ a spike at tt and lifted the spike line to 97% of VDDL during power-up. | spike_b lags spike by one axon stage, so the input mirror fought the reset device for 200 ns. At power-up both inputs are at 0 V, and coupling plus the keeper latched the output node high. | Inverted the structure: spike pulls the node down directly, the reset mirror is cut at rest, and a leakage-tracking mirror keeps the node high. | `level_shifter`, tt |
| The third version drew 77 fJ a spike at tt. | Crowbar current in the first buffer inverter while its input moves slowly (21 fJ on the rising edge), and the reset mirror's diode current. | First inverter with a short NMOS and a long PMOS, reset mirror ratio 3, a minimum PMOS in the second inverter: 55.6 fJ. | `level_shifter`, tt |
| At slow the level shifter does not switch within a 3 us pulse. | The driver lifts the spike line too slowly at ss, 0 C and 0.27 V. | Open. | `level_shifter`, slow |
| In the whole neuron at tt the level shifter rang at every spike's rising edge for about 0.2 us, with y between 0.7 and 1.1 V and 1 uA bursts from VDDL, 195 fJ a spike in all. The whole-neuron benches spent most of their time steps there. | spike_b was an inverter of spike, so both stayed high together until spike_b fell. Once y fell, cut enabled the reset mirror, which still had spike_b on its gate, and it pulled y back up, which dropped cut again. The bench's stronger axon-like drivers kept the overlap short enough to hide it. | The axon makes spike_b as NOR(in, spike), so the inputs never overlap, and the bench is driven through the axon itself: 61 fJ at tt in the bench, and the whole neuron at tt without the counter ran 0.4 ms in 45 s instead of 87 s. | power deck without the counter, tt; `level_shifter`, tt |
| The co-simulated counter read 12 for 13 clean pulses at tt. | A bridge event from a rejected analog step reached Icarus as a 20 ps pulse on the spike line, so the toggle flop toggled twice. | An inertial 1 ns buffer on every line into the co-simulation. | `counter_demo`, tt |
| The counter read X in the low bits in Icarus and in the co-simulation. | The flops reset on a falling edge of rst_n, and a line that starts low gives none, so the toggle flop stayed unknown. | The testbench asserts reset by an edge, the reset test starts rst_n unknown, and the co-simulated benches pulse reset once VDDL is up. | `spike_counter_tb`; `counter_demo`, tt |
| The testbench's reference at first dropped a spike that rose in the same clock period as the window, and 12 checks failed on a correct design. | The reference cleared its queue at the window's rise. | The reference keeps spikes whose first clock edge is the window's. | `spike_counter_tb` |
| Yosys `check` reported sdo undriven. | The library cells were unknown to it, so their output pins had no direction. | Read the Liberty file as black boxes first. | `rtl/synth.tcl` |
| The idle deck stopped with 'timestep too small' on clk, and took 4 minutes with a 10 ns step. | Input lines with only 1 kOhm and a gate on them, and a maximum step of 10 ns over 200 us. | 10 fF on each line and a 0.1 us step; 35 s. | `counter_idle`, tt |
| With KLU the co-simulated counter read 56 for 28 spikes in the spikes bench at tt (schematic), its sdo one clock early through the shift-out, while every analog figure was unchanged. | The bridge sent X for a line between 0.599 and 0.601 V. Where an analog time point fell inside that band on a rising clock edge, Icarus received 0 to X and X to 1 in two different 10 ns ticks. Both are posedges, so the RTL shifted twice on one edge. Which edges are hit depends on the time steps and so on the solver. In two spikes runs at tt with the RTL's inputs traced, 3 of 1124 rising clock edges went through X with the default solver and 7 with KLU, none of them in the shift-out, and both read 28. | The bridge samples every line at exactly half VDDL, with no undefined band. The `counter_plateau` case of the counter read-out test holds the second shift edge 0.5 mV below half VDDL for 30 ns. It reads 5 for 5 spikes, and 10 with the old bridge. With the fix, the two traced spikes runs at tt sent no X on any line and read 28 (count_error 0) with both solvers. | `spikes`, tt, with and without KLU; `counter_plateau` |
