# Integration notes

## Whole neuron stops with "timestep too small" at a spike onset

The first whole-neuron runs at tt (crosstalk bench, gear integration, reltol 1e-4) stopped at the onset of one of the first spikes, each time with a timestep of about 1e-18 s. The node that ngspice blamed changed from run to run (the bench mirror's gate, the membrane, a code line), and so did the spike, as blocks were removed one by one. The soma's own bench, with four somas and the same settings, ran 2 ms without a fault.

Removing the zero-volt current meters, tightening abstol and vntol, raising itl4 or gmin, and trapezoidal integration each moved the failure but did not remove it. Backward Euler (gear, maxord 1) ran through, but shifted the spike times by 2% and doubled the CPU time. The runs point at the truncation-error control. At the default trtol of 7 the step stays at the 1 us limit right up to the regenerative edge of the soma (seen in the saved time points), and from there Newton did not converge at any smaller step. Setting trtol to 1 keeps the steps short near the edge, and a 300 us run then agreed within 0.1% in spike times with a run at abstol 1e-14 and chgtol 1e-17.

Every simulation therefore uses `reltol=1e-4 method=gear trtol=1` (the `[spice]` options of `signoff/neuron.toml`).
