# Soma and threshold bank

## Design

The soma follows the Morris-Lecar neuron of "Sub-0.3V CMOS neuromorphic technology and its potential application" (section II), with the threshold shift of "Revisiting the Ultra-Low Power Electronic Neuron Towards a Faithful Biomimetic Behavior" (section II.A, equation 5). The input current charges the membrane capacitor on `mem`. When `mem` passes the trip of the sensing inverter, the sodium PMOS pulls `mem` to vddn and `out` goes high. While `out` is high, a long PMOS (the lift) charges C_K on `vk` from `out`, so the MN_K devices conduct harder until they pull `mem` back below the trip. When `out` falls, an NMOS (the return) connects `vk` to the replica node `ibias`, and `vk` relaxes to the gate voltage of the diode-connected replica that carries the 40 pA reference.

At rest every MN_K unit has the replica's gate voltage, so the threshold current at code k is (k + 1) times the reference. The bank adds 1, 2 and 4 units beside the base unit, each bit through a minimum NMOS switch at the source, driven from VDDL.

| Port | Direction | Use |
|---|---|---|
| mem | in | membrane, input current and the dendrites of the previous layer |
| out | out | high (vddn) during a spike, drives the axon |
| out_b | out | complement of out, drives the axon |
| vk | inout | gate of every MN_K unit, to the threshold bank |
| ibias | in | 40 pA reference into the replica |
| vddn, vss | supply | neuron supply |

| Device | Size (um) | Reason |
|---|---|---|
| C_m (cap_cmim) | 3.4 x 3.4 | 18 fF plus about 5 fF of wire and gates, 4.3 fC at the 0.19 V trip |
| sensing inverter | N 0.3/0.13, P 0.15/1 | trip 0.13 V in DC, L = 1 um PMOS leaks a fifth of a short one at fast |
| sodium PMOS | 0.15/3 | weaker than the lifted MN_K at tt, 0.1 pA leakage into mem at tt |
| output inverters | N 0.15/0.13, P 0.15/1 and 0.3/1 | out from the sensing node, out_b from out |
| MN_K unit, replica | 0.15/0.13 | highest threshold voltage of the lv NMOS, least current at zero gate voltage |
| C_K (cap_cmim) | 1.4 x 1.4 | 3 fF beside about 3 fF of MN_K gates |
| lift PMOS | 0.15/3 | sets the spike width (about 4 us at tt) |
| return NMOS | 0.15/0.5 | off during the spike, then shares the lift into the replica node |
| bank switches | 0.15/0.13 | VDDL on the gate, microvolts of drop, least off leakage |

Each cell carries estimated wire capacitors, marked as such, which go once it is drawn.

## Benches

| Bench | Conditions | Figures |
|---|---|---|
| threshold | eight soma and bank copies at codes 0 to 7, bisection of a constant input | monotonic, ratio, itr0 to itr7 (pA), bracket_ok, off_leak_pa, input_error_pct |
| soma_ramp | 0.5 nA input, vddn ramped from 0 V over 5 ms, then 0.5 ms | ramp_spikes, ramp_rate_khz, ramp_high_pct (share of the last 0.5 ms with out high) |
| soma_alone | code 0 at 0.5 nA and at zero input, code 7 at 0.9 nA, code 0 at 0.9 nA | rate_khz, width_us, energy_fj, trip_mv, static_pa, rest_margin_mv, width_c7_us, rate_09_khz, input_na |

The threshold bench searches all eight copies side by side. Every trial resets the circuit, ramps the supplies, starts the inputs at 100 us and lasts a further 600 us, five membrane time constants C_m V_trip / 40 pA. A copy that fires has its upper bound lowered, otherwise its lower bound is raised, on a log scale from 10 pA to 1 nA in eight steps (1.8% final bracket). A last pair of trials at 0.95 and 1.05 times the result checks the bracket of codes 0 and 7. An input just above the DC threshold needs time to charge the membrane to its trip, so the search reads high by at most C_m V_trip / 600 us (about 7 pA) where MN_K is weak. A ninth bank at code 0, with `mem` held at mid-supply and `vk` from an idle soma, gives the off-branch leakage. The control block writes `threshold.txt` and `benches/threshold_post.tcl` turns it into figures. It fails when the record is missing, garbled or incomplete, or when a search did not close inside its range.

Input currents come from `input_source` in `benches/bench_cells.spice`, a 0.3/3 um PMOS mirror on its own rail that starts at `tstart` (16 pA at zero input at fast, 0.90 nA for 0.9 nA at slow). The reference `ibias` comes from `bias_source`, a 0.3/2 um PMOS mirror. Every deck tightens abstol to 1 fA and chgtol to 1e-17 C, because the default 1 pA abstol is as large as the signals and stops the fast corner with 'timestep too small'.

The tests are `tests/test_threshold.tcl` (post script on written records, and the whole search on ideal integrate-and-fire copies with known thresholds of 37 to 301 pA and a known 1.5 pA leak) and `tests/test_soma_ramp.tcl` (spike count on written waveforms).

## Results

All figures are schematic, one run each, without mismatch.

| Figure | tt | slow | fast |
|---|---|---|---|
| itr0 (pA) | 45.7 | 16.7 | 426 |
| itr7 (pA) | 324.9 | 50.0 | above 1000 (codes 4 to 7) |
| ratio | 7.1 | 3.00 (2.996) | not measured |
| monotonic | 1 | 1 | 1 up to code 4 |
| bracket_ok | 1 | 1 | 1 at code 0 |
| off_leak_pa | 4.3 | 0.22 | 273 |
| rate at 0.5 nA (kHz) | 55.9 | none after the first spike | below 40 (36 on the ramp bench) |
| spike width (us) | 4.1 | | 0.23 |
| width at code 7, 0.9 nA (us) | 2.4 | | no spike |
| rate at 0.9 nA (kHz) | 78 | | 128 |
| energy a spike from vddn (fJ) | 3.2 | | |
| static current at rest (pA) | 4.9 | 0.07 | 348 |
| rest margin of mem below trip (mV) | 187 | | 160 |
| ramp_spikes (last 0.5 ms) | 28 | 0 | 18 |
| ramp_high_pct | 22.6 | 100 | 0.8 |
| CPU of threshold | 2 min 27 s | 18 s | 3 min 28 s |

At fast the threshold post script stops with an error, because codes 4 to 7 did not fire below the 1 nA top of the search range. The values in the fast column come from the search record.

## Failures met

### Latch after a slow supply ramp

With C_K as a coupling capacitor from `out` to `vk` and nothing else lifting `vk` (first-cut sizes, two inverters, a 1.8 x 1.8 um C_K), the soma fires normally after a fast power-up (soma_alone, tt: 77.0 kHz, 2.6 us spikes) but latches when vddn ramps over 5 ms with 0.5 nA applied (soma_ramp, tt: no spike in the last 0.5 ms, `out` high all the time, the input mirror delivering only 0.044 nA because `mem` sits at vddn). `mem` passes the trip while vddn is still low, `out` then follows the slow ramp, and the coupling capacitor gives `vk` no lift. MN_K stays at its replica current, below the input.

The fix makes the lift a DC path. C_K goes from `vk` to vss, and the lift PMOS charges it from `out` for as long as `out` is high, so `vk` always reaches vddn and ends the spike. The return NMOS is gated by `out_b`, so it cannot hold `vk` down during the spike. After the fix, soma_ramp at tt gives 28 spikes (56 kHz) in the last 0.5 ms, with `out` high 22.6% of the time.

### High codes read low in the threshold bench

The first threshold run at tt read 135 to 176 pA for codes 3 to 7 (ratio 4.0). A copy whose input was switched on with the supplies charged `mem` to its trip before the 40 pA reference had brought `vk` up to the replica level, so it fired once at power-up. The inputs now start at 100 us, and a trial counts spikes only after that. The same run then gave 44 to 313 pA (ratio 7.1).

### Sodium PMOS stronger than the lifted MN_K

With a 0.3/1 um sodium PMOS the soma latched at tt after its first spike: it sources about 6 nA at full gate drive, as much as one MN_K unit with `vk` at vddn. A 0.15/3 um device (about 1.4 nA) leaves the lifted MN_K in control.

### Trip and static current of the sensing inverter

With minimum-length devices in the sensing inverter the transient trip was 0.19 to 0.21 V, so a spike took 6 fC and the rate at 0.5 nA stayed below 50 kHz (soma_alone, tt). A 0.15/0.2 um NMOS brought the trip to 0.15 V, but the soma then drew 14 pA at rest at tt and 1.2 nA at fast (soma_alone), mostly through that NMOS (0.46 nA at fast with zero gate voltage) and the minimum-length PMOS of the inverters. The inverters now use L = 1 um PMOS and a 0.3/0.13 um sensing NMOS. The static current is 4.9 pA at tt and 348 pA at fast. The transient trip is back near 0.19 V (0.13 V in DC, the rest being the delay of the sensing node), so C_m was reduced to 3.4 x 3.4 um to hold the membrane charge near 4.3 fC, which gives 54.8 kHz at 0.5 nA.

### Replica bias at the slow and fast corners (open)

The replica cannot hold the threshold at 30 to 60 pA at both extremes. A 0.15/0.13 um lv NMOS needs these gate voltages for 40 pA with 0.15 V on its drain:

| Unit | tt | slow (ss, 0 C) | fast (ff, 70 C) |
|---|---|---|---|
| 0.15/0.13 | 0.120 V | 0.273 V | -0.052 V |
| two 0.15/0.13 in series | 0.146 V | 0.295 V | -0.020 V |
| 0.15/0.3 | 0.039 V | 0.179 V | below 0 V |
| 0.15/1 | 0.002 V | 0.130 V | below 0 V |

The spread is about 0.32 V for every geometry, more than the supply. At slow the bias mirror has no headroom left, so the replica carries far less than 40 pA: threshold slow gives itr0 = 15.3 pA and a ratio of 2.94. One MN_K unit with its gate at 0.27 V carries only about 0.1 nA at slow, less than the 0.5 nA input, so the soma cannot end a spike and latches (soma_alone and soma_ramp, slow). At fast the replica sits at about 14 mV, in the linear region, so the code-0 threshold is 426 pA and codes 4 to 7 do not fire below 1 nA (threshold, fast). The lift is so strong at fast that a spike lasts 0.23 us (soma_alone, fast), against the 1.5 us that the level shifter needs. With the earlier 1/1 um input mirror, which delivered 0.555 nA at fast, the 5 ms ramp at fast ended in a DC balance with `mem` at its trip and `out` at mid-supply. With the 0.3/3 um mirror (0.504 nA) it fires at 36 kHz. These need a change of the architecture (for example a bias for `vk` and for the lift that is not limited to vddn), not a resizing.
