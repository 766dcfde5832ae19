# Crossings

The crossings harness runs each block's shortest bench once at the crossings of the specification's ranges, where the three CI corners do not reach. It runs outside CI because the whole set holds 74 cases, several of them whole-neuron runs of up to 150 minutes. Each case is one `signoff sim` run of `benches/crossings.toml` at one corner, with mismatch samples left out, and its run folder is kept under `build/crossings/runs/`. A run that crashes, that signoff voids or that prints no figure is recorded as a failure, as is a figure that misses a row of the specification.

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

Run of 2026-12-23 at commit c61dd42. The figures come from the schematic (no layout exists yet), one run a case.

| Case | Bench | Figures | Limit | Result |
|---|---|---|---|---|
| sf_cold | threshold | first_spike 0.001359, monotonic 1, ratio 8.026, itr0 32.43, itr1 64.72, itr2 97.41, itr3 129.8, itr4 162.9, itr5 195.2, itr6 228, itr7 260.3, bracket_ok 1, input_error_pct -3.06, off_leak_pa 0.003, vk_offset_mv -0.01, trip_mv 192.9, cmem_ff 27.27, tau_us 162.2, trial_ms 3.244 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| sf_cold | soma_ramp | input_na 0.3472, ramp_spikes 22, ramp_rate_khz 44, ramp_high_pct 11.7 | ramp_spikes at least 1 | pass |
| sf_cold | level_shifter |  | edge_ns at most 2.5 ns | fail (run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000832253, timestep = 1.25e-18: trouble with node "xin.gate", tran simulation(s) aborted and 1 more; see build/crossings/runs/sf_cold.level_shifter/spec/level_shifter/sf_cold/run.log; edge_ns has no value) |
| sf_cold | axon_alone | rise_first 0.00261, rise_fifth 0.002698, first_spike 0.000541, vp_settle_at 0.0006097, level_at 0.0006164, vp_level 0.1009, burst_first 0.04363, burst_tenth 0.04382, first_fall 0.04363, vp_clamp 0.2067, den_a_clamp 3.364e-12, rate_khz 45.47, input_na 0.3404, q_den_a_fc 2.295, m3_mean_pa 59.63, settled_pct 0.001054, vp_settle_us 68.72, vp_mv 108.6, silent_pa 0.9209, vp_silent_mv 251.5, static_axon_pa 6.654, static_den_pa 0.8355, static_mux_pa 0.03165, energy_axon_fj 2.856, energy_den_fj 2.055, vp_level_mv 100.9, vp_clamp_mv 206.7, clamp_share 0.03735, burst_fc 28.22, burst_rule_fc 22.95, burst_pct 122.9 | burst_pct at least 50 | pass |
| sf_cold | mirror | code4_na 0.4985, inl_lsb 0.008264, dnl_lsb 0.006266, leak_pct 0.1148, lsb_pa 124.3, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| sf_cold | quiet | spikes 0, spike_line_peak_pct 7.167e-07, spike_line_ramp_peak_pct 0.9592, rest_mv 0.4682, load_rest_mv 0.9409, static_pa 83.76, iin_na 0.0002148 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| sf_hot | threshold |  | monotonic at least 1; ratio at least 3; ratio at least 4 | fail (run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00124643, timestep = 6.76345e-18: trouble with node "reset", tran simulation(s) aborted and 1 more; see build/crossings/runs/sf_hot.threshold/spec/threshold/sf_hot/run.log; monotonic has no value; ratio has no value; ratio has no value) |
| sf_hot | soma_ramp | input_na 0.4858, ramp_spikes 32, ramp_rate_khz 64, ramp_high_pct 4.8 | ramp_spikes at least 1 | pass |
| sf_hot | level_shifter | edge_ns 0.2695, fall_ns 0.1898, delay_us 0.08989, width_us 0.3939, delay_ratio 0.2282, energy_fj 54.29, static_pa 385.7, startup_pct 0.000128, startup_ramp_pct 4.425, spikes 65, iin_na 0.8792 | edge_ns at most 2.5 ns | pass |
| sf_hot | axon_alone | rise_first 0.002609, rise_fifth 0.00267, first_spike 0.0005415, vp_settle_at 0.0005736, level_at 0.0005748, vp_level 0.1487, burst_first 0.04362, burst_tenth 0.04376, first_fall 0.04362, vp_clamp 0.2432, den_a_clamp 2.368e-11, rate_khz 65.36, input_na 0.4853, q_den_a_fc 2.876, m3_mean_pa 107.4, settled_pct 0.08459, vp_settle_us 32.12, vp_mv 167.8, silent_pa 6.944, vp_silent_mv 292, static_axon_pa 214.6, static_den_pa 16.77, static_mux_pa 4.981, energy_axon_fj 3.809, energy_den_fj 2.572, vp_level_mv 148.7, vp_clamp_mv 243.2, clamp_share 0.2185, burst_fc 28.81, burst_rule_fc 28.76, burst_pct 100.2 | burst_pct at least 50 | pass |
| sf_hot | mirror | code4_na 0.4999, inl_lsb 0.009329, dnl_lsb 0.006343, leak_pct 1.441, lsb_pa 124.2, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| sf_hot | quiet | spikes 0, spike_line_peak_pct 2.436e-05, spike_line_ramp_peak_pct 1.504, rest_mv 13.03, load_rest_mv 17.16, static_pa 446.6, iin_na 0.006486 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| fs_cold | threshold | first_spike 0.00133, monotonic 1, ratio 7.833, itr0 38.73, itr1 75.71, itr2 114.2, itr3 151.2, itr4 191.2, itr5 228.1, itr6 266.5, itr7 303.4, bracket_ok 1, input_error_pct -8.85, off_leak_pa -0.003, vk_offset_mv -0.03, trip_mv 111.7, cmem_ff 27, tau_us 77.85, trial_ms 1.557 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| fs_cold | soma_ramp | input_na 0.4795, ramp_spikes 26, ramp_rate_khz 52, ramp_high_pct 10.7 | ramp_spikes at least 1 | pass |
| fs_cold | level_shifter | edge_ns 0.2886, fall_ns 0.1782, delay_us 0.2619, width_us 1.594, delay_ratio 0.1643, energy_fj 47.62, static_pa 131.3, startup_pct 7.295e-05, startup_ramp_pct 3.782, spikes 44, iin_na 0.8685 | edge_ns at most 2.5 ns | pass |
| fs_cold | axon_alone | rise_first 0.002613, rise_fifth 0.002678, first_spike 0.0005837, vp_settle_at 0.0006687, level_at 0.0006695, vp_level 0.01463, burst_first 0.04362, burst_tenth 0.04377, first_fall 0.04362, vp_clamp 0.1494, den_a_clamp 2.47e-12, rate_khz 61.06, input_na 0.4661, q_den_a_fc 2.524, m3_mean_pa 88.07, settled_pct 0.1153, vp_settle_us 84.96, vp_mv 30.88, silent_pa 0.6061, vp_silent_mv 205.4, static_axon_pa 27.7, static_den_pa -3.176, static_mux_pa 1.7, energy_axon_fj 3.075, energy_den_fj 2.249, vp_level_mv 14.63, vp_clamp_mv 149.4, clamp_share 0.01919, burst_fc 16.53, burst_rule_fc 25.24, burst_pct 65.47 | burst_pct at least 50 | pass |
| fs_cold | mirror | code4_na 0.4923, inl_lsb 0.007667, dnl_lsb 0.006297, leak_pct 0.3031, lsb_pa 122.8, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| fs_cold | quiet |  | spikes at most 0; spike_line_peak_pct at most 10 % | fail (run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.002, timestep = 1.25e-18: trouble with node "vrail_c#branch", tran simulation(s) aborted and 1 more; see build/crossings/runs/fs_cold.quiet/spec/quiet/fs_cold/run.log; spikes has no value; spike_line_peak_pct has no value) |
| fs_hot | threshold | first_spike 0.001121, monotonic 1, ratio 7.251, itr0 51.64, itr1 96.71, itr2 143.7, itr3 188.7, itr4 237.5, itr5 282.5, itr6 329.4, itr7 374.4, bracket_ok 1, input_error_pct -9.12, off_leak_pa -0.777, vk_offset_mv 0.01, trip_mv 109.2, cmem_ff 27.62, tau_us 58.4, trial_ms 1.168 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| fs_hot | soma_ramp | input_na 0.4991, ramp_spikes 47, ramp_rate_khz 94, ramp_high_pct 6.8 | ramp_spikes at least 1 | pass |
| fs_hot | level_shifter | edge_ns 0.3182, fall_ns 0.1917, delay_us 0.06371, width_us 0.3339, delay_ratio 0.1908, energy_fj 48.33, static_pa 2759, startup_pct 8.913e-05, startup_ramp_pct 2.057, spikes 96, iin_na 0.8987 | edge_ns at most 2.5 ns | pass |
| fs_hot | axon_alone | rise_first 0.002604, rise_fifth 0.002645, first_spike 0.0005449, vp_settle_at 0.0006471, level_at 0.0005752, vp_level 0.1172, burst_first 0.04361, burst_tenth 0.04371, first_fall 0.04361, vp_clamp 0.2274, den_a_clamp 8.629e-12, rate_khz 98.58, input_na 0.4992, q_den_a_fc 2.986, m3_mean_pa 168.2, settled_pct 0.01264, vp_settle_us 102.1, vp_mv 84.22, silent_pa 4.448, vp_silent_mv 285.8, static_axon_pa 913.3, static_den_pa -3.198, static_mux_pa 67.29, energy_axon_fj 5.025, energy_den_fj 2.639, vp_level_mv 117.2, vp_clamp_mv 227.4, clamp_share 0.07104, burst_fc 15.06, burst_rule_fc 29.86, burst_pct 50.42 | burst_pct at least 50 | pass |
| fs_hot | mirror | code4_na 0.481, inl_lsb 0.007839, dnl_lsb 0.007589, leak_pct 7.902, lsb_pa 117.5, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| fs_hot | quiet | spikes 0, spike_line_peak_pct 1.656e-06, spike_line_ramp_peak_pct 0.2588, rest_mv 26.99, load_rest_mv 38.87, static_pa 1379, iin_na 0.001309 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_low | threshold | first_spike 0.001073, monotonic 1, ratio 8.227, itr0 81.32, itr1 163.7, itr2 248.7, itr3 331.3, itr4 418.8, itr5 501.4, itr6 586.4, itr7 669, bracket_ok 1, input_error_pct -3.15, off_leak_pa -3.79, vk_offset_mv 0.02, trip_mv 121.4, cmem_ff 25.53, tau_us 38.1, trial_ms 0.762 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_low | soma_ramp | input_na 0.5018, ramp_spikes 59, ramp_rate_khz 118, ramp_high_pct 5.5 | ramp_spikes at least 1 | pass |
| ff_hot_low | level_shifter | edge_ns 0.2382, fall_ns 0.1495, delay_us 0.03193, width_us 0.1824, delay_ratio 0.1751, energy_fj 54.95, static_pa 9352, startup_pct 0.0001966, startup_ramp_pct 2.199, spikes 67, iin_na 0.9016 | edge_ns at most 2.5 ns | pass |
| ff_hot_low | axon_alone | rise_first 0.002603, rise_fifth 0.002636, first_spike 0.0005363, vp_settle_at 0.0005546, level_at 0.0005554, vp_level 0.1303, burst_first 0.04361, burst_tenth 0.04369, first_fall 0.04361, vp_clamp 0.217, den_a_clamp 6.642e-11, rate_khz 122.1, input_na 0.5017, q_den_a_fc 3.182, m3_mean_pa 222.1, settled_pct 0.001878, vp_settle_us 18.28, vp_mv 149.1, silent_pa 24.59, vp_silent_mv 264.6, static_axon_pa 2519, static_den_pa 28.95, static_mux_pa 197.7, energy_axon_fj 6.75, energy_den_fj 2.482, vp_level_mv 130.3, vp_clamp_mv 217, clamp_share -0.3945, burst_fc 31.72, burst_rule_fc 31.82, burst_pct 99.67 | burst_pct at least 50 | pass |
| ff_hot_low | mirror | code4_na 0.5166, inl_lsb 0.009595, dnl_lsb 0.01143, leak_pct 19.23, lsb_pa 121.6, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_low | quiet | spikes 0, spike_line_peak_pct 9.628e-05, spike_line_ramp_peak_pct 1.232, rest_mv 43.73, load_rest_mv 57.52, static_pa 3892, iin_na 0.0155 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_high | threshold | first_spike 0.001601, monotonic 1, ratio 7.973, itr0 26.34, itr1 52.51, itr2 78.83, itr3 105, itr4 131.4, itr5 157.6, itr6 183.9, itr7 210, bracket_ok 1, input_error_pct -4.39, off_leak_pa 0.002, vk_offset_mv 0, trip_mv 197.3, cmem_ff 29.08, tau_us 217.8, trial_ms 4.356 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_high | soma_ramp | input_na 0.2869, ramp_spikes 15, ramp_rate_khz 30, ramp_high_pct 17.8 | ramp_spikes at least 1 | pass |
| ss_cold_high | level_shifter | edge_ns 0.3301, fall_ns 0.4795, delay_us 0.7505, width_us 5.026, delay_ratio 0.1493, energy_fj 46.5, static_pa 6.582, startup_pct 9.176e-05, startup_ramp_pct 7.889, spikes 31, iin_na 0.5731 | edge_ns at most 2.5 ns | pass |
| ss_cold_high | axon_alone | rise_first 0.002605, rise_fifth 0.002738, first_spike 0.0005475, vp_settle_at 0.0006852, level_at 0.0006721, vp_level 0.07088, burst_first 0.04363, burst_tenth 0.04393, first_fall 0.04364, vp_clamp 0.1466, den_a_clamp 2.356e-12, rate_khz 30.15, input_na 0.2822, q_den_a_fc 2.759, m3_mean_pa 47.54, settled_pct 0.01864, vp_settle_us 137.6, vp_mv 47.32, silent_pa 0.3343, vp_silent_mv 205.7, static_axon_pa 1.13, static_den_pa 0.3118, static_mux_pa 0.01075, energy_axon_fj 3.445, energy_den_fj 2.724, vp_level_mv 70.88, vp_clamp_mv 146.6, clamp_share 0.03271, burst_fc 27.86, burst_rule_fc 27.59, burst_pct 101 | burst_pct at least 50 | pass |
| ss_cold_high | mirror | code4_na 0.4987, inl_lsb 0.007879, dnl_lsb 0.006609, leak_pct 0.07843, lsb_pa 124.4, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_high | quiet | spikes 0, spike_line_peak_pct 4.461e-08, spike_line_ramp_peak_pct 1.048, rest_mv 0.04126, load_rest_mv 0.1378, static_pa 68.1, iin_na 1.375e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_apart_low | threshold | first_spike 0.002489, monotonic 1, ratio 7.821, itr0 7.29, itr1 14.14, itr2 21.43, itr3 28.31, itr4 35.99, itr5 42.86, itr6 50.13, itr7 57, bracket_ok 1, input_error_pct -5.09, off_leak_pa 0.002, vk_offset_mv 0.01, trip_mv 173, cmem_ff 28.95, tau_us 687, trial_ms 13.74 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_apart_low | soma_ramp | input_na 0.1562, ramp_spikes 5, ramp_rate_khz 10, ramp_high_pct 38.2 | ramp_spikes at least 1 | pass |
| ss_cold_apart_low | level_shifter | edge_ns 0.2754, fall_ns 0.1662, delay_us 4.797, width_us 31.2, delay_ratio 0.1538, energy_fj 80.99, static_pa 10.41, startup_pct 7.562e-05, startup_ramp_pct 7.239, spikes 9, iin_na 0.2995 | edge_ns at most 2.5 ns | pass |
| ss_cold_apart_low | axon_alone | rise_first 0.002639, rise_fifth 0.003033, first_spike 0.0005738, vp_settle_at 0.001094, level_at 0.00106, vp_level 0.05028, burst_first 0.04366, burst_tenth 0.04455, first_fall 0.0437, vp_clamp 0.1019, den_a_clamp 1.4e-12, rate_khz 10.16, input_na 0.1455, q_den_a_fc 2.05, m3_mean_pa 11.91, settled_pct 0.7216, vp_settle_us 520.6, vp_mv 25.78, silent_pa 0.3309, vp_silent_mv 147.9, static_axon_pa 1.002, static_den_pa -1.02, static_mux_pa -0.0166, energy_axon_fj 2.257, energy_den_fj 1.607, vp_level_mv 50.28, vp_clamp_mv 101.9, clamp_share 0.07377, burst_fc 15.39, burst_rule_fc 20.5, burst_pct 75.09 | burst_pct at least 50 | pass |
| ss_cold_apart_low | mirror | code4_na 0.498, inl_lsb 0.008143, dnl_lsb 0.006843, leak_pct 0.02971, lsb_pa 124.2, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_apart_low | quiet | spikes 0, spike_line_peak_pct 6.633e-08, spike_line_ramp_peak_pct 0.9624, rest_mv 0.1154, load_rest_mv 0.601, static_pa 46.99, iin_na 1.242e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_apart_high | threshold | first_spike 0.001603, monotonic 1, ratio 7.983, itr0 26.34, itr1 52.6, itr2 78.92, itr3 105.2, itr4 131.5, itr5 157.8, itr6 184.1, itr7 210.3, bracket_ok 1, input_error_pct -4.39, off_leak_pa 0.002, vk_offset_mv 0, trip_mv 197.3, cmem_ff 29.08, tau_us 217.8, trial_ms 4.356 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_apart_high | soma_ramp | input_na 0.2869, ramp_spikes 15, ramp_rate_khz 30, ramp_high_pct 17.9 | ramp_spikes at least 1 | pass |
| ss_cold_apart_high | level_shifter | edge_ns 0.4189, fall_ns 2.142, delay_us 0.7402, width_us 5.026, delay_ratio 0.1473, energy_fj 43.19, static_pa 4.298, startup_pct 0.0001168, startup_ramp_pct 8.675, spikes 31, iin_na 0.5732 | edge_ns at most 2.5 ns | pass |
| ss_cold_apart_high | axon_alone | rise_first 0.002605, rise_fifth 0.002737, first_spike 0.0005475, vp_settle_at 0.0006852, level_at 0.0006721, vp_level 0.07087, burst_first 0.04363, burst_tenth 0.04393, first_fall 0.04364, vp_clamp 0.1466, den_a_clamp 2.34e-12, rate_khz 30.16, input_na 0.282, q_den_a_fc 2.758, m3_mean_pa 47.53, settled_pct 0.02165, vp_settle_us 137.6, vp_mv 47.32, silent_pa 0.3198, vp_silent_mv 205.7, static_axon_pa 1.13, static_den_pa 0.5937, static_mux_pa 0.01942, energy_axon_fj 3.445, energy_den_fj 2.727, vp_level_mv 70.87, vp_clamp_mv 146.6, clamp_share 0.03249, burst_fc 27.85, burst_rule_fc 27.58, burst_pct 101 | burst_pct at least 50 | pass |
| ss_cold_apart_high | mirror | code4_na 0.4986, inl_lsb 0.007701, dnl_lsb 0.00599, leak_pct 0.07075, lsb_pa 124.4, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_apart_high | quiet | spikes 0, spike_line_peak_pct 3.262e-08, spike_line_ramp_peak_pct 1.152, rest_mv 0.04126, load_rest_mv 0.1138, static_pa 68.39, iin_na 1.375e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_apart_low | threshold | first_spike 0.001072, monotonic 1, ratio 8.038, itr0 81.32, itr1 158.3, itr2 243.4, itr3 320.9, itr4 413.6, itr5 491, itr6 576, itr7 653.6, bracket_ok 1, input_error_pct -3.16, off_leak_pa -3.79, vk_offset_mv 0.02, trip_mv 121.4, cmem_ff 25.53, tau_us 38.1, trial_ms 0.762 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_apart_low | soma_ramp | input_na 0.5018, ramp_spikes 59, ramp_rate_khz 118, ramp_high_pct 5.5 | ramp_spikes at least 1 | pass |
| ff_hot_apart_low | level_shifter | edge_ns 0.2135, fall_ns 0.1322, delay_us 0.03282, width_us 0.1816, delay_ratio 0.1807, energy_fj 69.61, static_pa 9654, startup_pct 0.000186, startup_ramp_pct 2.009, spikes 71, iin_na 0.9015 | edge_ns at most 2.5 ns | pass |
| ff_hot_apart_low | axon_alone | rise_first 0.002603, rise_fifth 0.002636, first_spike 0.0005363, vp_settle_at 0.0005546, level_at 0.0005554, vp_level 0.1303, burst_first 0.04361, burst_tenth 0.04369, first_fall 0.04361, vp_clamp 0.217, den_a_clamp 6.715e-11, rate_khz 122.1, input_na 0.5017, q_den_a_fc 3.189, m3_mean_pa 222.5, settled_pct 0.002131, vp_settle_us 18.28, vp_mv 149.1, silent_pa 25.32, vp_silent_mv 264.6, static_axon_pa 2519, static_den_pa 10.35, static_mux_pa 197.5, energy_axon_fj 6.75, energy_den_fj 2.441, vp_level_mv 130.3, vp_clamp_mv 217, clamp_share -0.4003, burst_fc 31.72, burst_rule_fc 31.89, burst_pct 99.48 | burst_pct at least 50 | pass |
| ff_hot_apart_low | mirror | code4_na 0.5167, inl_lsb 0.009581, dnl_lsb 0.01144, leak_pct 19.64, lsb_pa 121.5, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_apart_low | quiet | spikes 0, spike_line_peak_pct 8.886e-05, spike_line_ramp_peak_pct 1.085, rest_mv 43.73, load_rest_mv 57.89, static_pa 3872, iin_na 0.0155 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_apart_high | threshold | first_spike 0.001089, monotonic 1, ratio 7.601, itr0 92.95, itr1 180, itr2 268, itr3 355.1, itr4 443.9, itr5 531, itr6 619.2, itr7 706.5, bracket_ok 1, input_error_pct -2.32, off_leak_pa -1.605, vk_offset_mv 0.01, trip_mv 152.1, cmem_ff 26.24, tau_us 42.93, trial_ms 0.859 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_apart_high | soma_ramp | input_na 0.5037, ramp_spikes 49, ramp_rate_khz 98, ramp_high_pct 1.9 | ramp_spikes at least 1 | pass |
| ff_hot_apart_high | level_shifter | edge_ns 0.2713, fall_ns 0.2098, delay_us 0.01747, width_us 0.08025, delay_ratio 0.2177, energy_fj 42.02, static_pa 9065, startup_pct 0.0002252, startup_ramp_pct 2.433, spikes 47, iin_na 0.9033 | edge_ns at most 2.5 ns | pass |
| ff_hot_apart_high | axon_alone | rise_first 0.002601, rise_fifth 0.002641, first_spike 0.000538, vp_settle_at 0.0005492, level_at 0.0005535, vp_level 0.2047, burst_first 0.04361, burst_tenth 0.0437, first_fall 0.04361, vp_clamp 0.2625, den_a_clamp 9.542e-11, rate_khz 100.5, input_na 0.5037, q_den_a_fc 3.987, m3_mean_pa 228.9, settled_pct 0.02958, vp_settle_us 11.21, vp_mv 208.1, silent_pa 25.51, vp_silent_mv 323.3, static_axon_pa 2665, static_den_pa 42.98, static_mux_pa 211.4, energy_axon_fj 10.38, energy_den_fj 3.844, vp_level_mv 204.7, vp_clamp_mv 262.5, clamp_share -0.06746, burst_fc 34.02, burst_rule_fc 39.87, burst_pct 85.32 | burst_pct at least 50 | pass |
| ff_hot_apart_high | mirror | code4_na 0.5252, inl_lsb 0.009109, dnl_lsb 0.007103, leak_pct 18.5, lsb_pa 124, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_apart_high | quiet | spikes 0, spike_line_peak_pct 0.0001085, spike_line_ramp_peak_pct 1.417, rest_mv 44.24, load_rest_mv 58.52, static_pa 4112, iin_na 0.01558 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ss_cold_bcs | threshold | first_spike 0.002402, monotonic 1, ratio 7.951, itr0 7.29, itr1 14.47, itr2 21.75, itr3 28.94, itr4 36.31, itr5 43.5, itr6 50.77, itr7 57.96, bracket_ok 1, input_error_pct -5.7, off_leak_pa 0.002, vk_offset_mv 0.01, trip_mv 173, cmem_ff 24.63, tau_us 584.4, trial_ms 11.69 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ss_cold_bcs | soma_ramp | input_na 0.1499, ramp_spikes 5, ramp_rate_khz 10, ramp_high_pct 38.4 | ramp_spikes at least 1 | pass |
| ss_cold_bcs | level_shifter | edge_ns 0.4212, fall_ns 0.4474, delay_us 4.553, width_us 31.11, delay_ratio 0.1463, energy_fj 38.08, static_pa 4.287, startup_pct 0.000119, startup_ramp_pct 8.99, spikes 9, iin_na 0.2904 | edge_ns at most 2.5 ns | pass |
| ss_cold_bcs | axon_alone | rise_first 0.002666, rise_fifth 0.003047, first_spike 0.0005709, vp_settle_at 0.00136, level_at 0.00137, vp_level 0.04748, burst_first 0.04366, burst_tenth 0.04452, first_fall 0.0437, vp_clamp 0.1102, den_a_clamp 1.019e-12, settled_pct 2.846 | burst_pct at least 50 | fail (burst_pct has no value) |
| ss_cold_bcs | mirror | code4_na 0.4979, inl_lsb 0.007886, dnl_lsb 0.006309, leak_pct 0.005157, lsb_pa 124.2, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ss_cold_bcs | quiet | spikes 0, spike_line_peak_pct 3.078e-08, spike_line_ramp_peak_pct 1.165, rest_mv 0.1159, load_rest_mv 0.3581, static_pa 48.42, iin_na 1.242e-05 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| ff_hot_wcs | threshold | first_spike 0.001096, monotonic 1, ratio 7.379, itr0 92.95, itr1 172.9, itr2 260.9, itr3 340.9, itr4 436.8, itr5 517.1, itr6 605.5, itr7 685.9, bracket_ok 1, input_error_pct -1.96, off_leak_pa -1.605, vk_offset_mv 0.01, trip_mv 152.1, cmem_ff 30.66, tau_us 50.17, trial_ms 1.003 | monotonic at least 1; ratio at least 3; ratio at least 4 | pass |
| ff_hot_wcs | soma_ramp | input_na 0.5036, ramp_spikes 41, ramp_rate_khz 82, ramp_high_pct 1.5 | ramp_spikes at least 1 | pass |
| ff_hot_wcs | level_shifter | edge_ns 0.215, fall_ns 0.1416, delay_us 0.01903, width_us 0.07671, delay_ratio 0.2481, energy_fj 66.36, static_pa 9650, startup_pct 0.000186, startup_ramp_pct 1.948, spikes 46, iin_na 0.9034 | edge_ns at most 2.5 ns | pass |
| ff_hot_wcs | axon_alone | rise_first 0.002602, rise_fifth 0.002648, first_spike 0.000541, vp_settle_at 0.000554, level_at 0.0005559, vp_level 0.1842, burst_first 0.04361, burst_tenth 0.04372, first_fall 0.04361, vp_clamp 0.2512, den_a_clamp 1.286e-10, rate_khz 86.04, input_na 0.5037, q_den_a_fc 4.751, m3_mean_pa 233.6, settled_pct 0.001125, vp_settle_us 13.01, vp_mv 207.5, silent_pa 26.68, vp_silent_mv 323.3, static_axon_pa 2665, static_den_pa 23.32, static_mux_pa 211.1, energy_axon_fj 11.69, energy_den_fj 4.491, vp_level_mv 184.2, vp_clamp_mv 251.2, clamp_share -0.08054, burst_fc 49.17, burst_rule_fc 47.51, burst_pct 103.5 | burst_pct at least 50 | pass |
| ff_hot_wcs | mirror | code4_na 0.5257, inl_lsb 0.009263, dnl_lsb 0.007344, leak_pct 19.14, lsb_pa 123.8, test_i_na 0.5 | inl_lsb at most 0.5 LSB | pass |
| ff_hot_wcs | quiet | spikes 0, spike_line_peak_pct 8.886e-05, spike_line_ramp_peak_pct 1.039, rest_mv 44.24, load_rest_mv 59.09, static_pa 4091, iin_na 0.01558 | spikes at most 0; spike_line_peak_pct at most 10 % | pass |
| slow | spikes_code7 | spikes 6, rate_khz 10, next_spikes 0, count 6, count_error 0, iin_na 0.2845, width_us 31.47, energy_fj 7.306, static_pa 157.4, energy_static_fj 4.025, energy_dynamic_fj 3.281, energy_vddl_fj 35.22, dendrite_a_pa 8.623, settle_pct -3.135 | count_error at most 1 | fail (run failed: the post of bench spikes_code7 exited with 1: measurement failed: dendrite A has not settled: its halves differ by -3.14%; see build/crossings/runs/slow.spikes_code7/spec/spikes_code7/slow/post.log) |
| fast | spikes_high_input | spikes 106, rate_khz 176.7, next_spikes 75, next_first_us 4.54, count 105, count_error 1, iin_na 0.9024, width_us 0.1967, energy_fj 22.1, static_pa 5305, energy_static_fj 9.914, energy_dynamic_fj 12.19, energy_vddl_fj 166.5, dendrite_a_pa 708.1, settle_pct -0.03527 | count_error at most 1; rate_khz at most 450 kHz | pass |
