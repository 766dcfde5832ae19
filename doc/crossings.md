# Crossings

The crossings harness runs each block's shortest bench once at the crossings of the specification's ranges, where the three CI corners do not reach. It runs outside CI because the whole set holds 74 cases, several of them whole-neuron runs of up to 45 minutes. Each case is one `signoff sim` run of `benches/crossings.toml` at one corner, with mismatch samples left out, and its run folder is kept under `build/crossings/runs/`. A run that crashes, that signoff voids or that prints no figure is recorded as a failure, as is a figure that misses a row of the specification.

## Running it

Run `make crossings` from the project root. It builds the counter for d_cosim, runs at most four ngspice jobs at once, rewrites this file with every case and exits non-zero when a case fails. To run part of the set, call the harness itself with one or more patterns of CORNER/BENCH:

```
tclsh benches/crossings.tcl -only ff_hot_wcs/mirror -only '*/quiet'
```

A case left out of a run is listed as not run. The limit column holds the rows of the specification that apply to the bench at that corner (rows held at fewer corners and rows of mismatch samples do not apply), and a missed stretch row is noted without failing the case.

## Cases

Every block bench (threshold, soma_ramp, level_shifter, axon_alone, mirror and quiet) runs at each corner below. A corner that moves only one supply keeps the other at its nominal value, and the slow and fast process corners keep their own passives (wcs and bcs) except where the passives are crossed.

| Corner | Conditions |
|---|---|
| sf_cold | sf, 0 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| sf_hot | sf, 70 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| fs_cold | fs, 0 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| fs_hot | fs, 70 C, VDDN 0.30 V, VDDL 1.20 V, typical passives |
| ff_hot_low | ff, 70 C, VDDN 0.27 V, VDDL 1.20 V, bcs passives |
| ss_cold_high | ss, 0 C, VDDN 0.33 V, VDDL 1.20 V, wcs passives |
| ss_cold_apart_low | ss, 0 C, VDDN 0.27 V, VDDL 1.32 V, wcs passives |
| ss_cold_apart_high | ss, 0 C, VDDN 0.33 V, VDDL 1.08 V, wcs passives |
| ff_hot_apart_low | ff, 70 C, VDDN 0.27 V, VDDL 1.32 V, bcs passives |
| ff_hot_apart_high | ff, 70 C, VDDN 0.33 V, VDDL 1.08 V, bcs passives |
| ss_cold_bcs | ss, 0 C, VDDN 0.27 V, VDDL 1.08 V, bcs passives |
| ff_hot_wcs | ff, 70 C, VDDN 0.33 V, VDDL 1.32 V, wcs passives |

Two whole-neuron cases come from the design review. The spikes deck fixes its input current and its code lines, so the harness writes a copy of it for each case under `build/crossings/decks/` with those lines changed: `spikes_code7` sets code 7 and 0.9 nA and runs at slow, and `spikes_high_input` sets 0.9 nA at code 0 and runs at fast.

## Results

Run of 2026-12-23 at commit 76fa2e7 with uncommitted changes. The figures come from the schematic (no layout exists yet), one run a case.

| Case | Bench | Figures | Limit | Result |
|---|---|---|---|---|
| sf_cold | threshold | first_spike 0.001359, monotonic 1, ratio 8.026, itr0 32.43, itr1 64.72, itr2 97.41, itr3 129.8, itr4 162.9, itr5 195.2, itr6 228, itr7 260.3, bracket_ok 1, input_error_pct -3.06, off_leak_pa 0.003, vk_offset_mv -0.01, trip_mv 192.9, cmem_ff 27.27, tau_us 162.2, trial_ms 3.244 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| sf_cold | soma_ramp | input_na 0.3472, ramp_spikes 22, ramp_rate_khz 44, ramp_high_pct 11.7 | ramp_spikes at least 1 | pass |
| sf_cold | level_shifter |  |  | not run |
| sf_cold | axon_alone |  |  | not run |
| sf_cold | mirror | code4_na 0.4985, inl_lsb 0.008264, dnl_lsb 0.006266, leak_pct 0.1148, lsb_pa 124.3, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| sf_cold | quiet | spikes 0, spike_line_peak_pct 7.167e-07, spike_line_ramp_peak_pct 0.9592, rest_mv 0.4682, load_rest_mv 0.9409, static_pa 83.76, iin_na 0.0002148 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| sf_hot | threshold |  | monotonic at least 1; ratio at least 3; ratio at least 4 | fail (run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00124643, timestep = 6.76345e-18: trouble with node "reset", tran simulation(s) aborted and 1 more; see build/crossings/runs/sf_hot.threshold/spec/threshold/sf_hot/run.log; monotonic has no value; ratio has no value; ratio has no value) |
| sf_hot | soma_ramp | input_na 0.4858, ramp_spikes 32, ramp_rate_khz 64, ramp_high_pct 4.8 | ramp_spikes at least 1 | pass |
| sf_hot | level_shifter |  |  | not run |
| sf_hot | axon_alone |  |  | not run |
| sf_hot | mirror | code4_na 0.4999, inl_lsb 0.009329, dnl_lsb 0.006343, leak_pct 1.441, lsb_pa 124.2, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| sf_hot | quiet | spikes 0, spike_line_peak_pct 2.436e-05, spike_line_ramp_peak_pct 1.504, rest_mv 13.03, load_rest_mv 17.16, static_pa 446.6, iin_na 0.006486 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| fs_cold | threshold | first_spike 0.00133, monotonic 1, ratio 7.833, itr0 38.73, itr1 75.71, itr2 114.2, itr3 151.2, itr4 191.2, itr5 228.1, itr6 266.5, itr7 303.4, bracket_ok 1, input_error_pct -8.85, off_leak_pa -0.003, vk_offset_mv -0.03, trip_mv 111.7, cmem_ff 27, tau_us 77.85, trial_ms 1.557 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| fs_cold | soma_ramp | input_na 0.4795, ramp_spikes 26, ramp_rate_khz 52, ramp_high_pct 10.7 | ramp_spikes at least 1 | pass |
| fs_cold | level_shifter |  |  | not run |
| fs_cold | axon_alone |  |  | not run |
| fs_cold | mirror | code4_na 0.4923, inl_lsb 0.007667, dnl_lsb 0.006297, leak_pct 0.3031, lsb_pa 122.8, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| fs_cold | quiet |  | spikes at most 0; spike_line_peak_pct at most 10 % | fail (run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.002, timestep = 1.25e-18: trouble with node "vrail_c#branch", tran simulation(s) aborted and 1 more; see build/crossings/runs/fs_cold.quiet/spec/quiet/fs_cold/run.log; spikes has no value; spike_line_peak_pct has no value) |
| fs_hot | threshold | first_spike 0.001121, monotonic 1, ratio 7.251, itr0 51.64, itr1 96.71, itr2 143.7, itr3 188.7, itr4 237.5, itr5 282.5, itr6 329.4, itr7 374.4, bracket_ok 1, input_error_pct -9.12, off_leak_pa -0.777, vk_offset_mv 0.01, trip_mv 109.2, cmem_ff 27.62, tau_us 58.4, trial_ms 1.168 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| fs_hot | soma_ramp | input_na 0.4991, ramp_spikes 47, ramp_rate_khz 94, ramp_high_pct 6.8 | ramp_spikes at least 1 | pass |
| fs_hot | level_shifter |  |  | not run |
| fs_hot | axon_alone |  |  | not run |
| fs_hot | mirror | code4_na 0.481, inl_lsb 0.007839, dnl_lsb 0.007589, leak_pct 7.902, lsb_pa 117.5, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| fs_hot | quiet | spikes 0, spike_line_peak_pct 1.656e-06, spike_line_ramp_peak_pct 0.2588, rest_mv 26.99, load_rest_mv 38.87, static_pa 1379, iin_na 0.001309 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_low | threshold | first_spike 0.001073, monotonic 1, ratio 8.227, itr0 81.32, itr1 163.7, itr2 248.7, itr3 331.3, itr4 418.8, itr5 501.4, itr6 586.4, itr7 669, bracket_ok 1, input_error_pct -3.15, off_leak_pa -3.79, vk_offset_mv 0.02, trip_mv 121.4, cmem_ff 25.53, tau_us 38.1, trial_ms 0.762 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_low | soma_ramp | input_na 0.5018, ramp_spikes 59, ramp_rate_khz 118, ramp_high_pct 5.5 | ramp_spikes at least 1 | pass |
| ff_hot_low | level_shifter |  |  | not run |
| ff_hot_low | axon_alone |  |  | not run |
| ff_hot_low | mirror | code4_na 0.5166, inl_lsb 0.009595, dnl_lsb 0.01143, leak_pct 19.23, lsb_pa 121.6, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_low | quiet | spikes 0, spike_line_peak_pct 9.628e-05, spike_line_ramp_peak_pct 1.232, rest_mv 43.73, load_rest_mv 57.52, static_pa 3892, iin_na 0.0155 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_high | threshold | first_spike 0.001601, monotonic 1, ratio 7.973, itr0 26.34, itr1 52.51, itr2 78.83, itr3 105, itr4 131.4, itr5 157.6, itr6 183.9, itr7 210, bracket_ok 1, input_error_pct -4.39, off_leak_pa 0.002, vk_offset_mv 0, trip_mv 197.3, cmem_ff 29.08, tau_us 217.8, trial_ms 4.356 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_high | soma_ramp | input_na 0.2869, ramp_spikes 15, ramp_rate_khz 30, ramp_high_pct 17.8 | ramp_spikes at least 1 | pass |
| ss_cold_high | level_shifter |  |  | not run |
| ss_cold_high | axon_alone |  |  | not run |
| ss_cold_high | mirror | code4_na 0.4987, inl_lsb 0.007879, dnl_lsb 0.006609, leak_pct 0.07843, lsb_pa 124.4, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_high | quiet | spikes 0, spike_line_peak_pct 4.461e-08, spike_line_ramp_peak_pct 1.048, rest_mv 0.04126, load_rest_mv 0.1378, static_pa 68.1, iin_na 1.375e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_apart_low | threshold | first_spike 0.002489, monotonic 1, ratio 7.821, itr0 7.29, itr1 14.14, itr2 21.43, itr3 28.31, itr4 35.99, itr5 42.86, itr6 50.13, itr7 57, bracket_ok 1, input_error_pct -5.09, off_leak_pa 0.002, vk_offset_mv 0.01, trip_mv 173, cmem_ff 28.95, tau_us 687, trial_ms 13.74 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_apart_low | soma_ramp | input_na 0.1562, ramp_spikes 5, ramp_rate_khz 10, ramp_high_pct 38.2 | ramp_spikes at least 1 | pass |
| ss_cold_apart_low | level_shifter |  |  | not run |
| ss_cold_apart_low | axon_alone |  |  | not run |
| ss_cold_apart_low | mirror | code4_na 0.498, inl_lsb 0.008143, dnl_lsb 0.006843, leak_pct 0.02971, lsb_pa 124.2, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_apart_low | quiet | spikes 0, spike_line_peak_pct 6.633e-08, spike_line_ramp_peak_pct 0.9624, rest_mv 0.1154, load_rest_mv 0.601, static_pa 46.99, iin_na 1.242e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_apart_high | threshold | first_spike 0.001603, monotonic 1, ratio 7.983, itr0 26.34, itr1 52.6, itr2 78.92, itr3 105.2, itr4 131.5, itr5 157.8, itr6 184.1, itr7 210.3, bracket_ok 1, input_error_pct -4.39, off_leak_pa 0.002, vk_offset_mv 0, trip_mv 197.3, cmem_ff 29.08, tau_us 217.8, trial_ms 4.356 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_apart_high | soma_ramp | input_na 0.2869, ramp_spikes 15, ramp_rate_khz 30, ramp_high_pct 17.9 | ramp_spikes at least 1 | pass |
| ss_cold_apart_high | level_shifter |  |  | not run |
| ss_cold_apart_high | axon_alone |  |  | not run |
| ss_cold_apart_high | mirror | code4_na 0.4986, inl_lsb 0.007701, dnl_lsb 0.00599, leak_pct 0.07075, lsb_pa 124.4, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_apart_high | quiet | spikes 0, spike_line_peak_pct 3.262e-08, spike_line_ramp_peak_pct 1.152, rest_mv 0.04126, load_rest_mv 0.1138, static_pa 68.39, iin_na 1.375e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_apart_low | threshold | first_spike 0.001072, monotonic 1, ratio 8.038, itr0 81.32, itr1 158.3, itr2 243.4, itr3 320.9, itr4 413.6, itr5 491, itr6 576, itr7 653.6, bracket_ok 1, input_error_pct -3.16, off_leak_pa -3.79, vk_offset_mv 0.02, trip_mv 121.4, cmem_ff 25.53, tau_us 38.1, trial_ms 0.762 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_apart_low | soma_ramp | input_na 0.5018, ramp_spikes 59, ramp_rate_khz 118, ramp_high_pct 5.5 | ramp_spikes at least 1 | pass |
| ff_hot_apart_low | level_shifter |  |  | not run |
| ff_hot_apart_low | axon_alone |  |  | not run |
| ff_hot_apart_low | mirror | code4_na 0.5167, inl_lsb 0.009581, dnl_lsb 0.01144, leak_pct 19.64, lsb_pa 121.5, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_apart_low | quiet | spikes 0, spike_line_peak_pct 8.886e-05, spike_line_ramp_peak_pct 1.085, rest_mv 43.73, load_rest_mv 57.89, static_pa 3872, iin_na 0.0155 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_apart_high | threshold | first_spike 0.001089, monotonic 1, ratio 7.601, itr0 92.95, itr1 180, itr2 268, itr3 355.1, itr4 443.9, itr5 531, itr6 619.2, itr7 706.5, bracket_ok 1, input_error_pct -2.32, off_leak_pa -1.605, vk_offset_mv 0.01, trip_mv 152.1, cmem_ff 26.24, tau_us 42.93, trial_ms 0.859 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_apart_high | soma_ramp | input_na 0.5037, ramp_spikes 49, ramp_rate_khz 98, ramp_high_pct 1.9 | ramp_spikes at least 1 | pass |
| ff_hot_apart_high | level_shifter |  |  | not run |
| ff_hot_apart_high | axon_alone |  |  | not run |
| ff_hot_apart_high | mirror | code4_na 0.5252, inl_lsb 0.009109, dnl_lsb 0.007103, leak_pct 18.5, lsb_pa 124, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_apart_high | quiet | spikes 0, spike_line_peak_pct 0.0001085, spike_line_ramp_peak_pct 1.417, rest_mv 44.24, load_rest_mv 58.52, static_pa 4112, iin_na 0.01558 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_bcs | threshold | first_spike 0.002402, monotonic 1, ratio 7.951, itr0 7.29, itr1 14.47, itr2 21.75, itr3 28.94, itr4 36.31, itr5 43.5, itr6 50.77, itr7 57.96, bracket_ok 1, input_error_pct -5.7, off_leak_pa 0.002, vk_offset_mv 0.01, trip_mv 173, cmem_ff 24.63, tau_us 584.4, trial_ms 11.69 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_bcs | soma_ramp | input_na 0.1499, ramp_spikes 5, ramp_rate_khz 10, ramp_high_pct 38.4 | ramp_spikes at least 1 | pass |
| ss_cold_bcs | level_shifter |  |  | not run |
| ss_cold_bcs | axon_alone |  |  | not run |
| ss_cold_bcs | mirror | code4_na 0.4979, inl_lsb 0.007886, dnl_lsb 0.006309, leak_pct 0.005157, lsb_pa 124.2, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_bcs | quiet | spikes 0, spike_line_peak_pct 3.078e-08, spike_line_ramp_peak_pct 1.165, rest_mv 0.1159, load_rest_mv 0.3581, static_pa 48.42, iin_na 1.242e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_wcs | threshold | first_spike 0.001096, monotonic 1, ratio 7.379, itr0 92.95, itr1 172.9, itr2 260.9, itr3 340.9, itr4 436.8, itr5 517.1, itr6 605.5, itr7 685.9, bracket_ok 1, input_error_pct -1.96, off_leak_pa -1.605, vk_offset_mv 0.01, trip_mv 152.1, cmem_ff 30.66, tau_us 50.17, trial_ms 1.003 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_wcs | soma_ramp | input_na 0.5036, ramp_spikes 41, ramp_rate_khz 82, ramp_high_pct 1.5 | ramp_spikes at least 1 | pass |
| ff_hot_wcs | level_shifter |  |  | not run |
| ff_hot_wcs | axon_alone |  |  | not run |
| ff_hot_wcs | mirror | code4_na 0.5257, inl_lsb 0.009263, dnl_lsb 0.007344, leak_pct 19.14, lsb_pa 123.8, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_wcs | quiet | spikes 0, spike_line_peak_pct 8.886e-05, spike_line_ramp_peak_pct 1.039, rest_mv 44.24, load_rest_mv 59.09, static_pa 4091, iin_na 0.01558 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| slow | spikes_code7 |  |  | not run |
| fast | spikes_high_input |  |  | not run |
