# Soma and threshold bank

## Design

The soma follows the Morris-Lecar neuron of "Sub-0.3V CMOS neuromorphic technology and its potential application" (section II), with the threshold shift of "Revisiting the Ultra-Low Power Electronic Neuron Towards a Faithful Biomimetic Behavior" (section II.A, equation 5). The input current charges the membrane on `mem`. When `mem` passes the trip of the sensing inverter, the sodium PMOS pulls `mem` up and `out` rises. Two gate delays later the node `k` rises and lifts `vk`, the gate of every MN_K unit, above VDDN through C_K. The bootstrapped MN_K empties the membrane, the sensing inverter lets `out` fall, and `k` follows two gate delays later, so MN_K keeps discharging `mem` after `out` has fallen. The falling edge of `out` also pulls `mem` down through the kick capacitor, by about a quarter of VDDN. Each spike therefore resets `mem` to well below a third of its trip at every corner, and the charge that a spike removes is set by capacitor ratios rather than by device strength.

Between spikes `vk` rests at the gate voltage of a replica of the MN_K unit, fed by the 40 pA reference on `ibias`, so at code k the bank sinks (k + 1) times the reference where the replica has headroom (tt and fast). At slow the replica runs out of headroom near VDDN and the threshold falls to about 10 pA, which the code trims. Every MN_K unit and the replica are four 0.15/0.13 um lv NMOS in series, which keeps the replica's gate voltage inside the supply at fast.

The gate drive beyond VDDN is what ends a spike at slow, where an lv NMOS with its whole supply on the gate carries less than the 0.5 nA input. Every path onto `vk` is off while `vk` is above VDDN: the floor is a PMOS diode from `k`, the return to the replica is a complementary switch whose PMOS is gated by `hold` (`out` or `k`, from a NAND of `out_b` and `kb`) and whose NMOS is gated by `kb`, and the precharge is an NMOS stack gated by `reset`.

`reset` is a VDDL-level input. While it is high, a four-stack NMOS holds `mem` at vss and another lifts `vk` to VDDN. After its release the replica pulls `vk` down to its rest level within tens of microseconds, which at slow is much faster than charging C_K up from the reference. Hold `reset` high until VDDN is up and for at least 50 us after, so a slow supply ramp with the input present never latches the soma high.

The bank has branches of 1, 2 and 4 units. A set bit closes two drain switches (to `mem`) and two source switches (to vss), both minimum NMOS driven from VDDL. A clear bit opens them and lifts the branch's top to VDDN with a long PMOS, so the drain switches see `mem` as their source and stay off, both at rest and while `vk` is bootstrapped.

| Port | Direction | Use |
|---|---|---|
| mem | in | membrane, input current and the dendrites of the previous layer |
| out | out | high (vddn) during a spike, drives the axon |
| out_b | out | complement of out |
| vk | inout | gate of every MN_K unit, to the threshold bank |
| ibias | in | 40 pA reference into the replica, also taken by the axon as a gate voltage |
| reset | in | VDDL level, high holds mem low and lifts vk, released after VDDN is up |
| vddn, vss | supply | neuron supply |

The bank ports are `mem vk thr0 thr1 thr2 vddn vss`.

| Device | Size (um) | Reason |
|---|---|---|
| C_m (cap_cmim) | 3.2 x 3.2 | about 16 fF, with the kick capacitor and gates about 30 fF on mem |
| kick capacitor | 2.2 x 2.2 | about 7.6 fF from out to mem, the reset depth |
| sensing inverter | N 0.15/0.13, P 0.3/1 | the NMOS is off at rest, so narrow and short for its leakage; the PMOS ends every spike and is the strongest lv PMOS at slow |
| sodium PMOS and its cut | 0.15/2 and 0.15/1 | the cut opens as out rises, so MN_K never fights the sodium device |
| out inverter | P 0.6/1, N 0.3/0.3 | the PMOS swings the kick capacitor at slow; the NMOS is off only during a spike |
| k chain | P 0.3/0.5 and 0.6/1, N 0.3/0.13 and 0.3/0.3 | two gate delays, like the axon's packet sequence |
| C_K | 4.4 x 4.4 | about 30 fF against 10 fF of stacked gates, vk rises by three quarters of VDDN |
| floor | P 0.15/4 diode from k | one-way, off while vk is above k |
| return | N two 0.15/0.13, P two 0.15/2 | complementary, conducts fully at slow |
| ibias decoupling | 3.6 x 3.6 | 20 fF, holds the return switches' feedthrough on ibias to a few mV |
| MN_K unit, replica, bank units | four 0.15/0.13 in series | highest threshold of the lv NMOS, replica level inside the supply at fast |
| reset and precharge | four 0.15/0.13 in series each | VDDL on the gate, off current near one MN_K unit at fast |
| bank switches | two 0.15/0.13 in series, drain and source | VDDL on the gate, half the leakage of one switch |
| bank lift | P 0.15/1 | only carries leakage |

Each cell carries estimated wire capacitors, marked as such, which go once it is drawn.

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

### Replica bias at the slow and fast corners

The replica cannot hold the threshold at 30 to 60 pA at both extremes. A 0.15/0.13 um lv NMOS needs these gate voltages for 40 pA with 0.15 V on its drain:

| Unit | tt | slow (ss, 0 C) | fast (ff, 70 C) |
|---|---|---|---|
| 0.15/0.13 | 0.120 V | 0.273 V | -0.052 V |
| two 0.15/0.13 in series | 0.146 V | 0.295 V | -0.020 V |
| 0.15/0.3 | 0.039 V | 0.179 V | below 0 V |
| 0.15/1 | 0.002 V | 0.130 V | below 0 V |

The spread is about 0.32 V for every geometry, more than the supply. At slow the bias mirror has no headroom left, so the replica carries far less than 40 pA: threshold slow gives itr0 = 15.3 pA and a ratio of 2.94. One MN_K unit with its gate at 0.27 V carries only about 0.1 nA at slow, less than the 0.5 nA input, so the soma cannot end a spike and latches (soma_alone and soma_ramp, slow). At fast the replica sits at about 14 mV, in the linear region, so the code-0 threshold is 426 pA and codes 4 to 7 do not fire below 1 nA (threshold, fast). The lift is so strong at fast that a spike lasts 0.23 us (soma_alone, fast), against the 1.5 us that the level shifter needs. With the earlier 1/1 um input mirror, which delivered 0.555 nA at fast, the 5 ms ramp at fast ended in a DC balance with `mem` at its trip and `out` at mid-supply. With the 0.3/3 um mirror (0.504 nA) it fires at 36 kHz. These need a change of the architecture (for example a bias for `vk` and for the lift that is not limited to vddn), not a resizing.

The soma was redesigned around a gate drive beyond VDDN: C_K now couples a spike edge into `vk`, MN_K units are four-stacks, off branches are cut by lifting them to VDDN behind open drain switches, and `reset` holds the membrane while VDDN ramps. The entries below come from that redesign. Their figures are from the schematic, from working runs of the soma bench or a probe deck with the same copies, one run each.

### Crowbar current of the sensing inverter at fast

With a 0.3/0.13 um sensing NMOS and a 0.6/1 um PMOS the soma alone took 19.9 fJ a spike at fast (soma bench at fast). While the input lifts `mem` slowly through the trip, the inverter conducts several nA, 8.6 nA at its peak. A 0.15/0.13 um NMOS and a 0.3/1 um PMOS lowered this to 12.5 fJ, and the rate at tt stayed at 55 kHz.

### Rest level of the membrane at fast

With one drain switch per branch, the three lifted branches leaked enough into `mem` to hold it at 67 mV at rest at fast, where the sensing NMOS then drew most of a 1.29 nA static current. Two drain switches in series brought the rest level to 36 mV, and two source switches in series halved what the lifted branches pass to vss.

### Slow settle of vk after power-up

Charging C_K from the reference alone took over 0.6 ms at slow (vk at 0.17 V of its 0.26 V rest level 0.6 ms after VDDN was up, probe deck at slow). `reset` now also lifts `vk` to VDDN, and the replica pulls it down to its rest level within tens of microseconds after the release.

### Spike too short for the axon at slow

With C_K driven from `out`, a spike lasted 19 us at slow, and the axon's three-stage packet sequence did not finish inside it, so no packet was drawn (axon_alone at slow). C_K is now driven from `k`, two gate delays behind `out`, so every spike lasts longer than the axon's sequence at the same corner, and `mem` keeps being discharged after `out` falls. The spike at slow is now about 40 us wide and the rate at 0.5 nA is 10.2 kHz (soma bench at slow).

### Return switch dumping the bootstrap into ibias

With the return PMOS gated by `k`, the PMOS conducted while `k` rose and fell, and `ibias` dipped by 32 mV at every spike at tt. Gating it by `hold` (out or k) did not remove the dip (27 mV), because the replica node has only a few fF, so the feedthrough of the return switches alone moves it that far. A 20 fF capacitor on `ibias` spreads that charge.


## Threshold bench

The threshold bench (`benches/threshold.sp`) finds i_tr(k), the input current at which the soma and bank at code k start to fire. Eight soma and bank copies at codes 0 to 7 each have their own bias mirror and input mirror. Every run ramps the supplies from 0 V and releases `reset` at 60 us.

### Method

In the first run every membrane is held through 1 Ohm on a staircase that climbs from 0.2 to 0.7 of vddn in steps of 0.02 vddn, 200 us a step, from 1.1 ms on. i_tr(k) is the largest current that the holding source and the idle input mirror supply together over the last 50 us of a step, taken over the steps at which the copy's own sensing node is still above half of vddn. `vk` settles within 0.1% of its held current about 0.8 ms after `reset` falls at slow, which sets the start of the staircase.

A single level at the DC trip would not do. The sodium feedback makes the net current fall well before the trip at fast, and a copy held at the 0.152 V DC trip there sources 1.16 nA into its holding source at code 0 (probe deck at fast). The largest held current lies at 0.12 to 0.13 V at fast and just below the trip at slow.

The first step at code 0 also gives the membrane capacitance (C_m, from the charge of the step) and the trip (where the sensing node of code 0 crosses half of vddn, interpolated between steps). Both set the time constant tau = C_m V_trip / i_tr(0).

In the next two runs the holding resistors are opened to 1e15 Ohm and every copy is driven from its input mirror at 0.95 and then 1.05 of its own i_tr. A copy at 1.05 fires after about nine of its own time constants, because near the threshold the net charging current is only a few percent of i_tr. Each copy's input therefore lasts twenty of its own time constants and at least five of code 0, and then stops to save spikes. bracket_ok is 1 when all eight copies stay silent at 0.95 and all eight fire at 1.05.

The bench mirror is not accurate near 90 pA at fast. Set to 88.4 pA, it delivered 96.9 pA, so code 0 fired at 0.95 (threshold bench at fast, before calibration). Ten more mirrors at 4 pA to 2 nA in octaves feed the holding node during the first run, and each copy's mirror is then set by their gain at that copy's level, interpolated on a log scale. input_error_pct is the worst error of the current that a mirror delivered against its target, averaged from the end of the input ramp to the first spike or to the end of the input.

A ninth bank at code 0, with `mem` held at half of vddn and `vk` from an idle soma, gives off_leak_pa (positive when the bank sinks current from `mem`). vk_offset_mv is `vk` minus `ibias` of that idle soma.

The deck writes `threshold.txt`, and `benches/threshold_post.tcl` turns it into the figures below. The post script fails when the record is missing, garbled or incomplete, when a code has no positive held current, when a trial is not at 0.95 or 1.05 of its threshold, or when the trial is shorter than five time constants of code 0.

| Figure | Meaning |
|---|---|
| monotonic | 1 when i_tr rises at every code step |
| ratio | i_tr(7) / i_tr(0) |
| itr0 to itr7 | i_tr(k) in pA |
| bracket_ok | 1 when all sixteen free trials came out right |
| input_error_pct | worst error of a delivered input against its target |
| off_leak_pa | current of the off branches at code 0 with `mem` at half of vddn |
| vk_offset_mv | `vk` minus `ibias` at rest |
| trip_mv, cmem_ff, tau_us, trial_ms | trip on the staircase, membrane capacitance, time constant of code 0 and the longest trial |

Note that at slow the sensing node needs about 1 ms to settle near its trip, so trip_mv reads about 25 mV above the DC trip there (172.9 mV against 148 mV from a DC sweep), and the held currents of the top steps include about 1% of extra sink. The trials are then on the long side, which is safe.

### Tests

`tests/test_threshold.tcl` runs the post script on written records with known figures (including a non-monotonic record and the worst input error in either order), and on records that must fail (missing, garbled, incomplete, duplicated or short lines, a fired flag that is not 0 or 1, a negative threshold, a trial off its target or too short, and a record of the earlier bisection bench). It then runs the whole deck in ngspice with the three cell includes replaced by the ideal cells of `tests/cases/threshold_if.cir`, whose thresholds are 40, 65, 100, 125, 180, 205, 240 and 265 pA, with a 1.5 pA off-branch leak, a 2 mV vk offset and a bench mirror 1% high with 3 pA at zero input. That run takes about a second.

### Results

Schematic, one run a corner, without mismatch. CPU is the user time of `signoff sim` for one corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| itr0 (pA) | 39.06 | 7.29 | 92.95 |
| itr7 (pA) | 310.14 | 57.96 | 685.89 |
| ratio | 7.94 | 7.95 | 7.38 |
| monotonic | 1 | 1 | 1 |
| bracket_ok | 1 | 1 | 1 |
| input_error_pct | -1.21 | -1.28 | -0.47 |
| off_leak_pa | -0.012 | 0.002 | -1.605 |
| vk_offset_mv | -0.09 | 0.01 | 0.01 |
| trip_mv | 147.2 | 172.9 | 152.1 |
| cmem_ff | 27.5 | 29.0 | 26.2 |
| trial_ms | 2.08 | 13.7 | 0.86 |
| CPU | 1 min 26 s | 1 min 24 s | 2 min 2 s |

The runs are in `build/signoff/thr_final_tt`, `thr_final_slow` and `thr_final_fast`, from `build/scratch/thr/thr_final.toml`.

### Failures met

#### Bisection too slow for the budget

The earlier bench bisected eight copies on constant inputs with eleven 2.6 ms trials and took over 23 CPU-minutes at tt and at fast, against 3 minutes a corner. The held staircase finds every threshold in one run.

#### DC sweep slow with the whole bench present

A DC sweep of the trip copy inside this deck took about 8 s a point at slow (four minutes for 27 points), because every point of the unpowered copies fell back to gmin and source stepping. The same sweep of the trip copy alone took 3 s for 271 points. The bench therefore takes the trip from the staircase.

#### Mismatch samples

Two fixed-seed mismatch samples at tt gave monotonic 0 (threshold bench at tt, `--samples 2`, run folder `build/signoff/thr_final_mc`). Sample 1 read 26.7, 56.6, 99.8, 70.1, 449.9, 190.9, 266.0 and 338.0 pA, sample 2 read 33.7, 144.1, 132.9, 132.2, 186.0, 138.7, 128.5 and 255.6 pA. Each code is measured on its own copy, so with mismatch the eight figures come from eight different neurons, and a step between codes includes the mismatch between two somas and two banks. You must read these samples as a spread of i_tr, not as the monotonicity of one neuron. A bench that judges one neuron must step the code lines of a single copy. In the same samples bracket_ok was 0 and input_error_pct was -44.6 and -28.0, and a second invocation with the same deck gave -25.8 and -26.9, while the held thresholds agreed to five digits. Even the typical run of that invocation read -4.8% against -1.2% in a plain tt run. The free runs follow a `reset`, and the figures suggest that the mismatch of at least the bench mirrors is drawn again there, so the calibration from the first run no longer applies. Until that is resolved, bracket_ok and input_error_pct only hold without mismatch. The held thresholds do not depend on the input mirrors.

#### Free copies beside the held copies

With eight held and eight separate free copies, the 1.05 run alone took 171 s at fast and a whole corner 4 min. The held copies are now released for the free runs, which gives the same thresholds to five digits at fast in half the CPU.

### Mismatch record

`benches/threshold_mc.sp` holds one soma and bank copy with its membrane at 0.3 VDDN, below the trip, and steps its code from 0 to 7, 200 us a code. It reads the current that holds the membrane over the last 100 us of each code. A threshold is the input that this sink balances at the trip, and the sink of every code is read at the same voltage on the same copy. So a code step whose sink falls is a step whose threshold falls, at least at this voltage, which is an approximation. The sink at code 0 is 39.8 pA at tt without mismatch, against i_tr(0) of 39 pA from the threshold bench. The row `threshold_mismatch` of `signoff/neuron.toml` runs it on ten fixed-seed mismatch samples at tt and prints the share of samples that rise at every step. It is a stretch row, a record that gates nothing.

### Codes out of order under mismatch (open)

In a working run of ten samples at tt (schematic, seeds 1 to 10 of `signoff sim --samples 10`), four samples had a code step whose sink fell. In three of them it was the step from code 3 to code 4, by 21 to 34 pA. The fourth fell by 2 pA from code 1 to 2 and by 1 pA from code 5 to 6. The sink at code 0 spread from 7 to 91 pA and at code 7 from 130 to 594 pA. Each unit is a stack of four 0.15/0.13 um devices in weak inversion. Its current follows the threshold mismatch of the four small devices exponentially. A binary-weighted bank of such units therefore has little margin at its major code step. No fix is made in this issue, and the specification's threshold_monotonic row is judged without mismatch. Larger units, or thermometer-coded upper bits, are the candidates, and both cost area in the drawn bank.

### The membrane clips at VDDN at slow (open)

The soma bench at slow (a working run of its deck from the clean-clone run of 1ec5c35, stopped at 0.5 ms; schematic; copy A at 0.5 nA and code 0) shows this sequence in each period of about 100 us:
- `mem` charges from 0 V past its 158 mV trip within 20 us and reaches VDDN (0.27 V) at 25 us.
- `out` begins to rise only at about 50 us, and is high at 65 us.
- MN_K pulls `mem` down at about 90 us.

While `mem` sits at VDDN the bench mirror has no headroom and delivers almost nothing. The mean input is therefore 0.15 nA instead of 0.5 nA, and the rate (10 kHz) is set by the soma's own delays rather than by its input. The spikes bench at slow shows the same mean input (0.144 nA).

The delay is in the sensing inverter. Its 0.15/0.13 um NMOS, short for low leakage at rest, carries only about 39 pA with 0.27 V on its gate at ss and 0 C, against a few fF on `sense`. The out inverter's 0.6/1 um PMOS then drives `out`, the kick capacitor and the axon at under 1 nA.

No row of the specification fails on this: rate_slow asks for 8 kHz at 0.5 nA, and the neuron fires and counts at slow. The spike rate at slow, however, hardly depends on the input, which defeats rate coding at that corner.

Two working runs of the soma bench at slow tried a longer sensing NMOS:
- At 0.15/0.5 um: trip 99 mV, 16.5 kHz, mean input 0.23 nA, spike width 38.6 us.
- At 0.15/1 um: trip 89 mV, 16.9 kHz, mean input 0.24 nA, spike width 38.4 us.

The input still reaches only half of its set value, because for the whole of each spike of almost 40 us the membrane is near VDDN and the mirror has no headroom. A fix must shorten the spike at slow as well as the sensing delay. The spike's width is set there by the bootstrap chain and by the axon's packet sequence, which the spike must outlast. Any such fix moves the trip, and with it every threshold row, so it needs a full run at all three corners. It is not made in this issue, and the item stands in `signoff/pending`.

### A thermometer-coded bank (candidate, not yet in the cell)

A candidate bank of seven single MN_K units, built and run on a scratch copy of the cells, keeps the codes in order under mismatch by construction: code k turns on units 1 to k, so a code step only adds a unit. Its switches decode the code in a drain ladder from `mem` and a source ladder to vss, and two PMOS ladders lift both ends of every off unit to VDDN, so an off unit stays off while `vk` is bootstrapped. It holds 82 devices against 43, with the same 28 stacked gates on `vk`. Figures (schematic, `signoff sim` on the scratch copy, one run a corner):

| Figure | tt | slow | fast | Present cell |
|---|---|---|---|---|
| threshold_mc over ten samples | 1.0 | | | 0.6 |
| threshold ratio | 7.79 | 7.88 | 6.81 | 7.94, 7.95, 7.38 |
| itr0 (pA) | 39.1 | 7.29 | 93.4 | 39.1, 7.29, 93.0 |
| quiet spikes | 0 | 0 | 0 | 0 |
| soma bench sink_peak_na | | 7.65 | 40.8 | 7.57, 41.3 |

Two costs keep it out of `cells/threshold_bank.spice` for now. The soma bench's DC sweep at slow falls back to a slower method at more points, and the bench took 21.3 CPU-minutes at slow against 6.0 and 31.7 at fast against 21.6, over its time-out. At fast the gate current of the fifteen on drain switches (six in the binary bank) adds about 90 pA into `mem` at code 7, which lowers the high thresholds by about 7%. A first attempt that lifted only the tops of the off units left their bottoms floating, and the code-line edges pumped them to 0.43 V.

### First cuts of the grown reference and of the separated spike (not yet in the cells)

Two first cuts were built on scratch copies of commit 4958b71 and run on the schematic at the project's options. Neither is in `cells/`.

**Grown base unit and replica.** The base unit and the replica each became four parallel strings of four MN_K units in series (64 devices of 0.15/0.13 um each), and C_K grew to 7 by 7 um (about 75 fF). Over ten fixed-seed samples at tt the sigma/mean of the code-0 sink fell from 0.573 (7.1 to 90.7 pA) to 0.129 (41.5 to 60.7 pA), and the codes stayed out of order in four samples (0.6). With C_K at 6.3 by 6.3 um (about 60 fF) `vk` rose by only 0.63 of VDDN at slow and the sink at the trip was 2.14 nA, because the lifted gates present about 35 fF, more than their area at rest suggests. With 75 fF the threshold rows held (ratio 8.01, 7.93 and 7.34 at slow, tt and fast, i_tr(0) of 7.26, 39.3 and 93.4 pA), the sink at slow was 3.22 nA, and the spikes bench read 11.67 fJ at tt and 32.95 fJ at fast. The cost decides against it as it stands: the rate fell by 14 to 24% at every corner (8.81 kHz at slow), the soma bench took 3.6 to 6.5 times its CPU, the spikes deck 2624 CPU-seconds at tt against 1014, the threshold bench at fast ran past its 10-minute time-out, and the DC sweep of the soma_rest bench at slow did not finish within 30 minutes. The 256 added devices of the neuron and its three loads nearly double every whole-neuron run.

**Spike separated from the reset.** The bootstrap driver `k` was driven from `sense` beside `out`, the kick capacitor moved to `k`, the sensing NMOS became two 0.15/0.3 um in series and its PMOS 0.3/0.3 um, and the axon latched its spike on the rising edge of `out` and ended it when `spike_l` had risen and the plate was most of the way down. At slow the input share rose from 0.29 to 0.71 and the rate gain from 1.07 to 1.21, against the planned 0.8 and 1.3, and at tt and fast both were met (1.00 and 1.67 at tt). At slow every PMOS edge still takes 5 to 10 us, so `out` rises about 6 us after `mem` reaches VDDN. The cut also broke the threshold bench at fast ("timestep too small" on `reset`), the level shifter bench at slow (`spike_b` fell 16 us after `spike` rose) and the axon_alone bench at slow (halves of dendrite A 94% apart), and it raised the axon's rest current at fast from 1.88 to 2.95 nA.
