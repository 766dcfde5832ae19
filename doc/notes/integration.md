# Integration notes

## Whole neuron stops with "timestep too small" at a spike onset

The first whole-neuron runs at tt (gear integration, reltol 1e-4, the default abstol of 1 pA and chgtol of 10 fC) stopped at the onset of one of the first spikes, each time with a timestep of about 1e-18 s. The node that ngspice blamed changed from run to run (the bench mirror's gate, the membrane, a code line, the soma's sensing node). The soma's own bench, with four somas and the same settings, ran 2 ms without a fault.

These changes each moved the failure to a later spike but did not remove it: removing the zero-volt current meters, an ideal input current in place of the bench mirror, 200 fF on the mirror's gate, plain capacitors in place of the MIM devices, trapezoidal integration, KLU, itl4 of 100, gmin of 1e-14, rshunt of 1e12, and trtol of 1 (which ran 1.4 ms). Removing blocks one at a time did not isolate one block either. Backward Euler ran through, but shifted the spike times by 2% and doubled the CPU time.

The cause is the tolerances. A default abstol of 1 pA and chgtol of 10 fC are as large as the currents and charges of the neuron itself (a 40 pA threshold, a 4.5 fC membrane charge), so the step control lets the steps grow to the 1 us limit right up to the regenerative edge of the soma (seen in the saved time points), and from there Newton did not converge at any smaller step. With abstol 1e-15 and chgtol 1e-17 the whole neuron ran 2 ms at tt with an ideal input and 4.4 ms with the bench mirror, and every soma bench ran at every corner.

Every simulation therefore uses `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17` (the `[spice]` options of `signoff/neuron.toml`). The cost is CPU time: 2 ms of the whole neuron take about 8.5 min at tt.

## Inputs must start after the threshold reference settles

`vk` needs about 25 us after power-up to reach the replica level. A bench input that starts with the supplies lets the soma fire once at power-up. Every bench starts its input at 100 us.
