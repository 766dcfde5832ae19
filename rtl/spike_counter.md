# Spike counter

The spike counter measures the spike rate of one neuron in production test. Each rising edge of `spike` toggles a flop in the spike's own domain, and the bench clock samples that toggle through two synchroniser flops and an edge detect, so a spike shorter than a clock period is still counted once. The window input passes through a synchroniser of the same depth, so a spike counts exactly when its rising edge falls inside the window as seen at the pins, to within one clock period at each end.

The 12-bit count clears when the synchronised window opens, counts while it is high, and sticks at 4095. Once the window has been low for three clocks, the count shifts out on `sdo`, MSB first.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | bench clock, 2 MHz, which runs only during production test. Stop it outside a measurement, because the neuron's 40 nW power limit holds with the clock stopped. |
| rst_n | in | asynchronous reset, active low |
| spike | in | level-shifted spike line (`spike_l`) |
| win | in | counting window, high while counting |
| shift | in | shift enable, sampled on the rising edge of clk |
| sdo | out | serial count, MSB first; equal to bit 11 of the count register |

## Registers

| Register | Bits | Reset | Function |
|---|---|---|---|
| toggle | 1 | 0 | inverts on every rising edge of spike |
| toggle_sync | 3 | 0 | two synchroniser stages and the edge-detect stage |
| window_sync | 2 | 0 | window synchroniser |
| low_clocks | 2 | 3 | clocks since the synchronised window fell, saturating at 3 |
| count | 12 | 0 | count, then shift register |

## Timing rules

Spikes must be at least three clock periods apart (1.5 us at 2 MHz). Both windows of a back-to-back pair are counted correctly if the window stays low for at least one clock period between them, but only the second can be read.

## Reading the count

Drive `shift` on the falling edge of `clk`, away from the rising edge that samples it. Edges are numbered from the first rising edge of `clk` after `win` falls.

| Step | Action | sdo |
|---|---|---|
| 1 | Deassert `win` | still counting until edge 2 |
| 2 | Keep `shift` low through rising edges 1 to 5 | bit 11 from edge 2 on |
| 3 | Assert `shift` after edge 5 | bit 11 |
| 4 | Sample `sdo` before each of the next 12 rising edges | before shift edge k (k = 1..12): bit 12 - k |
| 5 | Deassert `shift` after the twelfth shift edge | 0 |

The sample taken before the first shift edge is the MSB, and the sample before the twelfth is the LSB. A `shift` asserted while the window is high, or before the window has been low for three clocks, is ignored, and once the twelve bits have left, the register holds zero until the next window clears it.

The RTL flops reset on a falling edge of `rst_n`. A simulation that starts with `rst_n` already low gets no such edge and leaves the toggle flop unknown, so every bench pulses reset once the logic supply is up.
