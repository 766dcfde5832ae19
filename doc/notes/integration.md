# Integration notes

## Whole neuron stops with "timestep too small" at a spike onset

The first whole-neuron runs at tt (gear integration, reltol 1e-4, the default abstol of 1 pA and chgtol of 10 fC) stopped at the onset of one of the first spikes, each time with a timestep of about 1e-18 s. The node that ngspice blamed changed from run to run (the bench mirror's gate, the membrane, a code line, the soma's sensing node). The soma's own bench, with four somas and the same settings, ran 2 ms without a fault.

These changes each moved the failure to a later spike but did not remove it: removing the zero-volt current meters, an ideal input current in place of the bench mirror, 200 fF on the mirror's gate, plain capacitors in place of the MIM devices, trapezoidal integration, KLU, itl4 of 100, gmin of 1e-14, rshunt of 1e12, and trtol of 1 (which ran 1.4 ms). Removing blocks one at a time did not isolate one block either. Backward Euler ran through, but shifted the spike times by 2% and doubled the CPU time.

The cause is the tolerances. A default abstol of 1 pA and chgtol of 10 fC are as large as the currents and charges of the neuron itself (a 40 pA threshold, a 4.5 fC membrane charge), so the step control lets the steps grow to the 1 us limit right up to the regenerative edge of the soma (seen in the saved time points), and from there Newton did not converge at any smaller step. With abstol 1e-15 and chgtol 1e-17 the whole neuron ran 2 ms at tt with an ideal input and 4.4 ms with the bench mirror, and every soma bench ran at every corner.

Every simulation therefore uses `reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17` (the `[spice]` options of `signoff/neuron.toml`). The cost is CPU time: 2 ms of the whole neuron take about 8.5 min at tt.

## Inputs must start after the threshold reference settles

`vk` needs about 25 us after power-up to reach the replica level. A bench input that starts with the supplies lets the soma fire once at power-up. Every bench starts its input at 100 us.

## Dendrite A reads unsettled because its load fires

The first full run voided the crosstalk bench at tt: the halves of the settled window differed by 6.5%, although A's mean over blocks of ten neuron periods stayed within 1% from 0.8 ms to the end. The next-stage soma on `den_a` fires about every 80 us at tt, and each of its spikes moves about 1 fC through the meter in the 10 us around it, which A pays back over the rest of the load's period. A window of 20 neuron periods holds only four or five load periods, so a half with one load spike more reads several percent high.

Each window of the spikes and crosstalk benches is therefore widened to whole periods of the load where the load fires at least three times in it, moving each end out to the nearest load spike (in, where the record or the code step lies in the way). Where the load does not fire, as at fast, the window keeps whole periods of the neuron. Since the benches are timed by counts (section "Benches timed by counts"), the deck chooses each window and the post script takes the whole load periods inside it. `tests/test_crosstalk.tcl` holds a case with a load that moves 1 fC every 2.4 neuron periods, which fails the settled check without the load's edges and gives the step's shift within 0.12 points with them.

## The co-simulated counter voids the spikes bench with a time reversal

The second full run voided the spikes bench at tt: the ngspice log held two lines "Error: time reversal (2.006108161 ms -> 2.006106801 ms) in Icarus Shim VPI", at the clock edge of the shift-out where `sdo` first changes. When ngspice rejects an analog step after the co-simulated counter has run to its end, Icarus is already ahead of the new target time, and the shim reports an error once it is ahead by more than one tick of the simulation precision. With `timescale 1ns/1ps` a tick was 1 ps, against a rejected step of 1.4 ns. A 10 ns edge on the bridge into `sdo` did not change the instant or the error.

The counter has no delays of its own, so its precision only sets how finely Icarus follows ngspice. `rtl/spike_counter.sv` now has `timescale 10ns/10ns`, and a rejected step shorter than 10 ns passes without the error. The count is unchanged (28 spikes, count 28, in the voided run's own record). The counted spikes bench met the error again with its clock in the co-simulation; the section "Benches timed by counts" gives that case.

## The level shifter rang at every spike and slowed every whole-neuron run

A whole neuron at tt took 620 to 840 time steps a spike, and the power deck with the routed counter as transistors took over 60 min. Most of the steps fell in the 0.2 us after each spike's rising edge, where the level shifter's node y swung between 0.7 and 1.1 V about every 25 ns and VDDL drew 1 uA bursts (195 fJ a spike). The axon's spike_b was an inverter of spike, so both inputs of the level shifter were high until spike_b fell, and the reset mirror fought the set device (the level-shifter notes give the loop). The axon now makes spike_b as the NOR of its input and spike. The whole neuron at tt without the counter then ran 0.4 ms in 45 s instead of 87 s, and the spikes bench at tt took 12.9 min in `signoff sim`, against 20.3 min in the earlier CI run.

## The power bench fits CI only at a short settle

The power bench simulates the routed counter as 131 standard cells, 1254 transistors, beside the neuron's few hundred. Every Newton iteration evaluates all of them, so an iteration costs 7.8 ms against 0.9 ms for the neuron alone, and each spike period takes about 900 accepted time steps at reltol 1e-4, 250 more than without the counter. The bench's deck run to 1.8 ms at reltol 1e-4 (`signoff sim`, tt) took 52 min.

The bench therefore runs to 0.8 ms. The power row is judged at tt alone, where VDDN (the part that settles with `vp`) comes within 1% of its 1.8 ms value 0.55 ms after the input starts, and the total moves by 0.4% from the first spikes to the end. The post script averages whole periods from 0.7 ms and voids the run when VDDN differs by more than 2% between the window's halves. The deck set reltol to 3e-4 for itself, and the bench then took about 15 min. Since the benches are timed by counts it runs at the project's 1e-4 and settles on 16 spikes (section "Benches timed by counts"). The 0.8 ms bench read 30.190 nW in all, against 30.193 nW over 1.5 to 1.8 ms of the 1.8 ms run at reltol 1e-4, and without the counter the two settings agreed within 0.4% on every figure (total 4.239 against 4.226 nW). A reltol of 1e-3 stopped with "timestep too small" on `spike_l`, and trapezoidal integration stopped on the input mirror's gate.

## Tolerances of the whole-neuron decks after the redesign

With the redesigned soma, axon and level shifter, the spikes deck at tt ran over 40 CPU-minutes at the project's `reltol=1e-4 method=gear` and was stopped (working run on the schematic). A run of the same deck at fast to 0.3 ms took 4.2 CPU-minutes and 27 200 time points, of which 20 900 were steps below 1 ns, nearly all within a few ns of a level-shifter edge, where the VDDL nodes swing 1.3 V in about 0.2 ns. Removing the level shifter's pulsed helpers saved only 9% there and broke its edge at slow (3.5 ns), so they stay.

`reltol=1e-3 method=trap` reproduced the tt figures (41 spikes, count exact, 14 next-stage spikes, 10.35 fJ) in about 12 CPU-minutes, but stopped with "timestep too small" at slow (1.28 ms) and fast (0.13 ms), first on the bench input mirror's gate node and, after that node got 10 fF, elsewhere. `reltol=1e-3 method=gear` ran at slow (6 spikes, count exact, one next-stage spike) but stopped at fast at 0.239 ms and took longer than trapezoidal integration at tt. The spikes, crosstalk and axon_alone decks therefore set `reltol=3e-4` for themselves, which took 3.0 CPU-minutes for the same 0.3 ms at fast. That setting stopped runs later (next sections), and every deck now runs at the project's 1e-4, with its CPU cut by counts instead (section "Benches timed by counts").

## A DC sweep inside a whole-neuron deck

The quiet bench took its trip voltage from a DC sweep of a spare soma. With the whole neuron in the deck, every sweep point at slow fell back through gmin and source stepping to a transient operating point, and the deck ran over 11 CPU-minutes instead of 15 s. The DC trip and the rest margins now come from the soma bench, which holds the soma alone, and the quiet bench prints the resting levels of the membrane and of dendrite A's load.

## The bench input mirror's gate and the crosstalk deck

With the redesigned soma, the crosstalk deck stopped with "timestep too small" at every corner with reltol 3e-4, the report naming the gate node of the bench input mirror. Giving that gate 100 GOhm to its rail and the mirror output 1 MOhm of source resistance let a 1.2 ms crosstalk run at slow finish, but at fast it still stopped at 0.183 ms in a quiet part of the period, where the membrane was rising slowly, so the gate node was not the cause there. In the clean-clone run of 11d8c6f the level shifter at slow stopped with "timestep too small", the soma bench at slow lost its fifth spike past the end of its window, and quiet at tt stopped at its very last time point. The resistors were taken out again and the soma bench's window lengthened, and quiet at tt and fast, the level shifter at slow and the soma bench at slow then met their rows in runs of each bench alone. The quiet bench stopped at its last time point again at fs and 0 C in the crossings without the resistors, so that stop has another cause, not found yet. The gate keeps its 10 fF of wire capacitance. The crosstalk case is open in `signoff/pending`.

## A failed Newton step is not recovered

**Failure.** The crosstalk deck at reltol 3e-4 stopped with "timestep too small" at every corner, and in the clean-clone run of 11d8c6f the spikes deck at fast ran past its 60-minute limit.

**What was run.** All runs below are working runs on the schematic at fast (ff, 0.33 V, 70 C) unless a corner is named.
- The smallest case that stops is the soma alone with an ideal 0.5 nA source, no bank, axon or loads. With gear integration and reltol 1e-3 it stops at 250.9 us at the onset of a spike, and with trapezoidal integration at 144 us.
- With trapezoidal integration, the stop time did not move with pivtol 1e-22, and with gear integration it did not move with pivtol 1e-22, pivrel 0.5, itl4 of 20 or 50, or `newtrunc`.
- With trapezoidal integration, each of these moved the stop but did not remove it: abstol 1e-12, chgtol 1e-14, vntol 1e-5, gmin 1e-10 and itl4 of 200. With gear integration, ngspice's `cshunt` option (60 of the nodes) did the same at 1 fF and 0.1 fF, and at 10 fF it ran through.
- With gear integration, a 10 ns step limit ran through and a 100 ns one did not. At reltol 1e-4, trtols of 7, 20 and 100 ran 0.3 ms and a trtol of 50 stopped. At reltol 1e-3, a trtol of 1 ran through and a trtol of 1000 stopped.
- With trapezoidal integration, taking out the return switches of `vk`, the replica, or the `k` driver with C_K and the floor diode ran through. Each of these still stopped: taking out the kick capacitor, C_K alone, the floor diode, the precharge, the reset stack, the `out_b` inverter or the wire loads, and gating the PMOS return switches by `out_b` in place of `hold`.
- In the stopping step, ngspice's accounting showed 1414 Newton iterations and 14 rejected attempts. The step was cut by eight each time, from 1 us to 1.25e-18 s. The Newton iteration failed at every step size, also where the circuit barely moves within the step.
- In ngspice's source, the OSDI interface evaluates the compiled devices at the last Newton iterate. The kit's MOS devices are such compiled devices (PSP 103). After a failed Newton iteration, the simulator cuts the step and starts again from that iterate. Built-in devices extrapolate from their stored states at that point, and OSDI devices have no such extrapolation.

**Cause.** A step that is too long meets a spike onset, and its Newton iteration diverges. Every retry then starts from the diverged iterate, so no smaller step recovers. Which onset meets such a step depends on the whole step sequence: the full crosstalk deck at fast stopped at 0.43 ms with reltol 3e-4, at 0.46 ms with 2e-4, and at 0.78 ms with a 50 ns step limit, and ran 0.8 ms with a 200 ns limit or a trtol of 3. The full-length crosstalk deck with reltol 3e-4 and a 200 ns limit then stopped at 5.2 ms at slow and 3.1 ms at fast.

**Fix.** The crosstalk deck keeps the project's reltol of 1e-4. The full-length deck ran through at tt (38 CPU-minutes) and at slow (11 CPU-minutes) in working runs. Both were voided by the post script's window rules, which the next note takes up.

The spikes deck kept 3e-4, until the benches were timed by counts; every deck now runs at 1e-4 (section "Benches timed by counts"). At fast, in a run alone, it took 59.5 CPU-minutes: 60 spikes, count exact, 43 next-stage spikes, 28.7 fJ a spike from VDDN and 247 fJ from VDDL. With a 200 ns step limit it gave the same figures in 58.3 CPU-minutes. The spikes bench's limit was then 90 minutes.

In the clean-clone run of 1ec5c35 the power deck at tt, still at reltol 3e-4, stopped at 0.308 ms with "timestep too small" on `spike_l`. It had run through at 3e-4 in the clean-clone run of 11d8c6f, before the bench input mirror's resistors were taken out again. It has run at the project's 1e-4 since.

In the clean-clone run of 72bfec1, with the windows of the next note, the crosstalk row was met at tt, slow and fast (0.33%, 0.06% and 0.65%) in 39.2, 21.3 and 65.5 minutes. The power row was met at tt (30.69 nW) in 29.6 minutes, and the spikes rows at fast (60 spikes, count exact, 43 next-stage spikes, 28.7 fJ) in 59.7 minutes. Neither deck met the CPU budget; the section "Benches timed by counts" takes it up.

## Crosstalk windows at slow

**Failure.** At tt the settled window of 20 periods began 1993 us after the step, 7 us short of the 2 ms settle. At slow the before window failed the settled check with halves 2.21% apart. At slow, dendrite A's load fires about every 1.4 ms, only once or twice in 20 neuron periods, so one half holds the charge of a load spike that the other lacks.

**Fix.** The record at tt and fast then ended 2.4 ms after the step, until the benches were timed by counts (section "Benches timed by counts"). Each window reached back to hold at least its last three whole load periods where the load fires often enough, and it stayed after the settle: the before window after 2 ms, and the settled one 2 ms after the step. At 0.27 V the step therefore came at 8 ms and the record ended at 16.5 ms.

## Benches timed by counts

Every whole-neuron deck now halts a transient at each edge of the spike (`stop when`), counts, changes its sources (`alter`) and goes on (`resume`). The settle is a count of the neuron's own spikes, 24 in the spikes and crosstalk benches and 16 after the crosstalk code step and in the power bench, and each window closes at a spike after an even number of neuron periods, at least 12, once at least four load spikes lie inside, or at its cap. A run that waits 1 ms for a spike (0.5 ms in the block benches) or reaches the most periods of a window prints an error and quits. `tests/test_counted_timing.tcl` runs the spikes bench with its input at zero and expects it to fail at its cap of 1.1 ms. The failures met on the way follow.

**An altered source steps over its new corners.** A `pwl` source changed by `alter` after a halt moved to its new value over one long step: ngspice sets its breakpoints from the corners of the source when the transient starts, not from the altered ones, so the next step jumped over the ramp and a level arrived late or not at all. Each counted step is therefore a DC source that the deck alters, a "request": the crosstalk code step goes through two bridges with a 10 ns edge, and the axon bench's input is a behavioural source that ramps over 10 us between levels and times written into DC sources.

**A halt dropped after a DC sweep.** The soma deck takes its trip voltage from a DC sweep before its transient. A time halt set after the sweep read the sweep's last value as the present time and was dropped, so the counted transient ran without its halts. The deck now resets the circuit (`reset`) after the sweep. Its firing copies stop after seven spikes each.

**A time reversal with the counter's clock in the analog deck.** With the clock, window and shift-out as sources of the analog deck, the spikes bench at tt and fast printed 7 and 10 lines "Error: time reversal" in Icarus Shim VPI (at tt, for example, 657.2 us to 657.063 us). The shim runs Icarus after the Newton iteration converges, before the truncation test; a clock edge cuts the step and drops the integration to first order, and a step that is then rejected lands more than one tick of the 10 ns precision before Icarus. Each clock edge also cost about 80 time points: the 46 us of shift-out took 15 700 points, against 47 000 for 36 spike periods. The clock, window and shift-out therefore moved into the co-simulated bench sequence `benches/spike_counter_bench.sv`, which the analog deck starts and stops by two DC requests (`clock_start`, `window_end`). The sequence writes its window's edges and the bits it took off `sdo` to a record file, and nothing drives back from the logic into the analog deck but `sdo`, which nothing in the deck loads. No time reversal has been printed since (runs named in `doc/bench_cpu.md`).

**A counter window of two periods.** The first counted sequence closed the counter's window two spike periods after it opened, so the counter's count and the analog window covered different spikes. The counter's window now opens on a falling clock edge ten cycles after the settle and closes on the fourth falling edge after the spike that ends the analog window, so it spans the same settled window of 12 to 60 periods.

**A count one short at slow.** With those edges the spikes bench at slow read 23 counts for 24 spikes (working run on d32f327, schematic). At slow a spike reaches the counter a level-shifter delay of about 4.6 us and two clock cycles after it rises, and the window closed 2 us after the last spike, so that spike's toggle came after the window. The deck now times each request from the period it measured, so each edge of the counter's window falls about half a period after a spike: 45 us of lead at slow, none at fast. The count was then exact at tt, slow and fast (12, 24 and 12 spikes, working runs on the schematic).

**A window edge rounded by echo.** The deck hands the times of its window's halts to the post script through `echo`, which prints six significant digits, so a halt could read a little before the spike edge it was taken at and the window lost or gained a spike. The post script now takes a spike edge within a relative 1e-5 of a halt as that halt's spike (case `window_rounded_halt` of `tests/test_spikes.tcl`).

**Half periods of the load at fast.** At fast the crosstalk window of 12 neuron periods held five load spikes with a half period left over at each end, and its halves read 5.8% apart. The crosstalk means and the settled check now take the whole load periods inside each window, split at a load spike (case `load_ripple` of `tests/test_crosstalk.tcl`): 0.14% between the windows' means and 0.61% between the settled window's halves in the working run.

**Crosstalk at slow over its budget.** At slow the load fires about every 14 neuron periods, so the before window ran to 44 periods for four load spikes, and the bench took 15.6 CPU-minutes. Each crosstalk window now opens at the first spike after a load spike, so its first load period is whole, and `arm_most` caps the spikes to wait for it at 30.

## Where the whole-neuron CPU goes

**Failure.** The whole-neuron decks miss the plan's CPU budgets: in the clean-clone run of 72bfec1 the crosstalk deck took 65.5 minutes at fast and the spikes deck 59.7, against 20 minutes for any run, and CI took 68 minutes of wall time against 30.

**What was run.** Working runs of a scratch deck at fast (ff, 0.33 V, 70 C, schematic): the neuron at code 0 and weights 7, 0.5 nA from the bench mirror from 100 us, the three next-stage loads, 0.3 ms, project options unless named.

| Case | Time points | Newton iterations | CPU |
|---|---|---|---|
| whole neuron | 21 403 | 65 770 | 175 s |
| level shifter replaced by 1 MOhm | 14 781 | 45 973 | 126 s |
| chgtol 1e-16 | stopped at 0.117 ms, "timestep too small" on the bench mirror's gate | | |
| reltol 2e-4 | stopped at 0.209 ms, same node | | |

- The level shifter accounts for about 30% of the time points. The rest fall at the edges of the soma, the axon and the loads: a run with every node saved, without the level shifter, took about 500 time points a spike period at fast, 270 of them within 0.5 us of the rising edge of `out`, and no single node set the short steps.
- Each Newton iteration costs about 2.7 ms. The deck holds about 530 MOS devices, of which the three next-stage loads hold 246, the axon 69, the test mux 63 and the bank 43.
- In ngspice's truncation test the charge tolerance of a node is reltol times its charge (chgtol only sets a floor that is also multiplied by reltol). At reltol 1e-4 a node that swings in about 20 ns therefore takes steps below 1 ns. The step grows only as the cube root of reltol, so a reltol of 1e-3 would save about half of the points, and every looser setting tried here and before (the note "A failed Newton step is not recovered") stopped with "timestep too small" at some corner.

**Cause.** The whole neuron is about 530 compiled PSP devices, and the tolerance that keeps the runs from stopping sets about 500 time points a period. At fast a 4.8 ms record holds about 480 periods.

**Fix.** Not by tolerances: every deck runs at the project's reltol of 1e-4, and the CPU comes from counts. The records ran 5 to 10 times more periods than their rows need at tt and fast, so each whole-neuron settle is now a count of the neuron's own spikes and each window a count of its periods (section "Benches timed by counts"). `doc/bench_cpu.md` gives the CPU of every run of CI from the final clean-clone run. The attempts by tolerances before the counts were the trapezoidal and gear runs at reltol 1e-3 and the runs without the level shifter's pulsed helpers (section "Tolerances of the whole-neuron decks after the redesign"), the step limits and trtols of the note "A failed Newton step is not recovered", and the chgtol and reltol runs above.

**Still open on this machine.** The counts cut the spikes deck from 45.9 to 16.6 CPU-minutes at tt and the crosstalk deck from 51.8 to 19.8, but the whole of CI still took 216 CPU-minutes in a clean-clone run of d32f327 on five cores (`doc/bench_cpu.md` has the final run). The machine of these runs is slower than the one of the earlier figures: the counted axon_alone bench at tt took 236 CPU-seconds on the earlier one and 359 on this one, with the same deck and circuits, and a 0.3 ms slice of the spikes deck at tt spent 4.8 ms a Newton iteration here against about 2.7 ms for the scratch deck above. The slice (working run, schematic, 66 443 iterations, 16 848 accepted and 6 061 rejected time points in 352 s) spent 91% of its time loading the matrix, which is where the compiled devices are evaluated. KLU took 318 s for the same slice with the same iteration count, and halting the slice at each of its 24 spike edges and resuming it changed neither the time points nor the iterations. The three recorded attempts by counts are the counted settles and windows, benches that hold only what their rows need (the crosstalk deck without the counter and the level shifter, the soma's copies at rest in a bench of their own), and the counter's clock inside the co-simulation. The `cpu` row of `signoff/pending` carries the figures.

The clean-clone run of 2d3e4dd failed on three time-outs: the spikes deck at fast after 90 minutes and the soma deck at tt and fast after 20 minutes, while scratch runs shared the eight cores. The spikes deck at fast had used 58.5 CPU-minutes by then, and every other row of that run was met. The time-outs of the spikes, crosstalk and soma benches were then raised to 120, 150 and 40 minutes; since the counts they are those of `signoff/neuron.toml` again.
