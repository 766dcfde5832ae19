Design review
=============

Before any design work, four reviews with no part in the plan read the specification and the plan and worked concrete cases through them (DR1 to DR19). A second review of the plan, by reading only, added the three cases R2-1 to R2-3, each of which was then run here. The table gives each failing case, its severity, the fix that the design carries, and the bench or test in this project that covers it. Where the covering run does not exist yet, the entry says which later work adds it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The gate node of the axon mirror (``vp``) starts near VDDN and settles with the mirror time constant, up to 2 ms at slow. A window opened right after power-up reads unsettled dendrites. A deck that starts ``vp`` low dumps charge into the loads instead.
     - ``vp`` capacitance at most 0.25 pF, mean M3 current at least 40 pA, a 1.5 ms settle before every firing window, and a settled check (dendrite A's halves within 2%) that voids the run. The power bench runs at tt alone, where the mirror time constant is under 0.1 ms, so it settles for 0.6 ms after the input starts and checks the halves of its VDDN power instead.
     - spikes and crosstalk benches (``settle_pct``, run voided above 2%); power bench (``settle_pct`` of VDDN, run voided above 2%); planted fault on M2's gate, with the faults.
   * - DR2
     - high
     - The next-stage soma must reach its trip charge inside the window. Too small a packet at slow, or too high a threshold at fast, leaves it silent.
     - i_tr(0) held at 30 to 60 pA by the replica reference, code-7 packet 2.5 to 6 fC and at least half the membrane charge, rate at least 30 kHz at every corner.
     - spikes bench (``next_spikes``, ``next_first_us``) at every corner; crossings target.
   * - DR3
     - high
     - A slow input ramp reads every threshold high by the same offset, so the ratio of code 7 to code 0 reads far below its true value.
     - Each threshold is found by bisection on a constant input, each trial five membrane time constants long, with a bracket check at 0.95 and 1.05 times the result.
     - threshold bench at every corner (``bracket_ok``); known-answer test of the bisection on a synthetic integrate-and-fire deck.
   * - DR4
     - high
     - When dendrites B and C step to code 7, their drains couple charge out of ``vp``. Averaged just after the step, A moves 6 to 21%.
     - A's mean is compared between two settled windows of 20 periods, one before the step and one 1.5 ms after it. The kick is printed apart.
     - crosstalk bench (``shift_pct``, ``kick_pct``); known-answer test with a decaying kick and a 3% step, up and down.
   * - DR5
     - high
     - Subthreshold leakage rises 15 to 40 times from tt to ff at 70 C, so static power over the rate breaks 40 fJ at fast.
     - VDDN static current at most 30 pA at tt and 1 nA at fast with long-L PMOS, threshold held by the reference so the fast rate stays up.
     - spikes bench at fast (``energy_static_fj``, ``energy_dynamic_fj``).
   * - DR6
     - high
     - The stock platform fills with decap cells, whose leakage with the counter's breaks the 40 nW power row.
     - FILL_CELLS set to fill cells alone, and the power bench simulates the routed netlist as transistors once the flow exists.
     - flow bench (``decap_cells``, ``leakage_nw`` of the routed netlist, printed); power bench at tt in CI, with the routed netlist as transistors (``total_nw``).
   * - DR7
     - medium
     - A slow level-shifter edge into a VDDL gate burns far more than the power budget.
     - Output edge at most 2.5 ns and VDDL energy a spike bounded, by a regenerative, current-limited Wilson-mirror level shifter with an output buffer.
     - level-shifter bench at every corner (``edge_ns``, ``energy_fj``); power row.
   * - DR8
     - medium
     - A 1 us spike and a 1 us level-shifter delay together leave a runt, so the count is 0 while ngspice sees spikes.
     - Rising delay at most 0.3 times the least spike width, the width taken at code 7 and 0.9 nA.
     - spikes bench (``width_us``); level-shifter bench (``delay_us``); the code-7, 0.9 nA crossing comes with the crossings target.
   * - DR9
     - medium
     - At fast and 0.9 nA the rate exceeded what a 1 MHz counter resolves, and one window could not serve slow and fast dice.
     - 2 MHz bench clock, spikes at least three clocks apart, rate at most 150 kHz at 0.5 nA, window set for each die.
     - logic bench (1.5 us spacing with the spike's phase swept against the clock).
   * - DR10
     - medium
     - Judged at codes 1 to 7 from 1.5 times i_tr(0), the model row divides by a zero rate below each code's threshold.
     - The row is judged at code 0 from 1.5 times i_tr(0); codes 1 to 7 are records over their own ranges.
     - model bench, with the model work (pending).
   * - DR11
     - medium
     - In test mode ``test_o`` collects leakage of A's array and of the off gates of B and C, several pA at fast.
     - Whole ``test_o`` node at most 2 pA at fast and 70 C, with PMOS switches gated at VDDL or T-switches.
     - mirror bench at fast (``leak_pct``).
   * - DR12
     - high
     - No fixed gate bias of MN_K works at every corner, since its resting current rises about a hundredfold from tt to fast.
     - ``vk`` rests at the gate voltage of a diode-connected replica of the MN_K unit fed by a 40 pA reference on ``ibias``.
     - threshold bench at every corner (``itr0``); spikes bench at fast.
   * - DR13
     - high
     - With ``vk`` at 0 V the bank's off branches leak nearly as much as the on ones, so i_tr(7)/i_tr(0) stays below 3.
     - The replica bias puts the on branches far above the off ones.
     - threshold bench (``ratio``, ``off_leak_pa``).
   * - DR14
     - high
     - A silent code-7 dendrite mirrors every leakage out of ``vp``, enough at fast to fire the loads with no input.
     - Every switch that can leak out of ``vp`` is a PMOS gated at VDDL or a T-switch; a silent code-7 dendrite carries at most 4 pA.
     - quiet bench with weights 7, counting the loads' spikes.
   * - DR15
     - medium
     - In test mode at fast, M3 is not saturated, off NMOS switches pull ``test_o``, and a firing neuron adds its packets.
     - Narrow, long units, PMOS or T-switches into ``test_o``, ``hold`` blocks the packet, the tester sinks current from ``test_i`` behind 1 pF.
     - mirror bench at every corner (``code4_na``, ``leak_pct``); known-answer test of the ``test_i`` sign.
   * - DR16
     - medium
     - A sketch with short PMOS drew 3.8 nA at rest at fast, 126 fJ a spike at 10 kHz.
     - VDDN static current at most 1 nA at fast, long-L PMOS throughout.
     - spikes bench at fast (``static_pa``).
   * - DR17
     - medium
     - Counting spikes on the level-shifted line hides a spike that the level shifter loses, and the supplies were never varied apart.
     - Spikes counted at the axon's VDDN output, level-shifter edge at most 2.5 ns at every corner, crossings with the supplies apart.
     - spikes bench (``count_error``); level-shifter bench; crossings target.
   * - DR18
     - low
     - Shifting while the window synchroniser is still high corrupts the count, and a second window adds to the first.
     - The counter clears when the window opens, counts only while the synchronised window is high, shifts three clocks after it falls and sticks at 4095.
     - logic bench: back-to-back windows, shift right after a window, saturation.
   * - DR19
     - low
     - A 1 by 1 um bench input mirror gives 0.55 nA for 0.5 nA and 0.1 nA at zero input at fast.
     - Narrow, long bench mirrors, each bench printing its measured input current, and a DC rest-margin figure.
     - every firing bench (``iin_na``); quiet bench (``rest_margin_mv``).
   * - R2-1
     - high
     - With 0.5 nA on the input and VDDN ramped over 5 ms, the membrane passes the trip point while the supply is low, C_K gives ``vk`` no lift, and the soma stays high for good. The first cut of the plan's soma latched exactly so at tt.
     - While the spike output is high, a long PMOS charges C_K from ``out``, so the spike ends whatever the supply does. The replica sets only the rest level of ``vk``. Fixed at tt (28 spikes in the last 0.5 ms). At slow and fast the soma still latches, because the replica bias cannot hold the threshold there (see ``signoff/pending``).
     - soma_ramp bench at every corner (``ramp_spikes``), the row ``slow_ramp`` of the project's own configuration.
   * - R2-2
     - high
     - A unit that leaks at most 0.57 pA at fast needs more V_SG than the slow supply gives at the mirror's least current. One unit's DC curve confirms it: 2.0 pA at V_SG = 0 at fast, and 10 pA at slow needs 0.28 V.
     - The packet is drawn by a charge pump, so ``vp`` can go below vss and the packet does not collapse (the mirror bench runs at ``vp`` = -79 mV at slow). The fast leakage is still open: a well bias for M3 and the arrays needs a port that the cells do not have yet.
     - mirror bench at slow and fast; rows ``function`` (slow) and ``quiet`` (fast).
   * - R2-3
     - medium
     - After a long silence, the first packets only move ``vp`` a little, so a short burst does not reach the next layer. At tt, ten spikes after 40 ms of silence deliver 0.33 fC to dendrite A in 140 us, 1% of the g(W) rule.
     - Open. The suggested clamp of ``vp`` to a replica level needs a reference into the axon, which its ports do not carry yet.
     - axon_alone bench (``burst_pct``), the row ``burst`` of the project's own configuration.

Review of the revision after the first cut
------------------------------------------

The first cut failed at slow and fast, and the threshold and spike-ending scheme changed. A review with no part in the revision read the specification, the revised plan and the first-cut cells, ran single-device checks and two small sketches, and found the cases RB1 to RB10. The table gives each case with the design's fix and the bench or row of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RB1
     - high
     - A two-way lift of ``vk`` returns the bootstrap to ``out`` within a microsecond at slow, so the soma latches.
     - ``vk`` is bootstrapped by C_K (about 30 fF against 10 fF of gates) from ``k``. The floor is a PMOS diode from ``k``, off while ``vk`` is above ``k``. The return switch is off from the rise of ``out`` to the fall of ``k``. No p+ diffusion on ``vk`` sees a VDDL level.
     - soma bench: ``vk_over_out_mv``, ``vk_above_vddn_mv`` (forward bias of the p+ junctions on ``vk``) and ``vk_min_mv`` (the n+ junctions are forward-biased only below 0), ``sink_peak_na`` (row ``spike_end_sink``, at least 2 nA at slow) and ``bleed_pa`` (row ``bootstrap_bleed``, at most 20 pA at slow).
   * - RB2
     - high
     - While VDDN ramps slowly with the input present, ``out`` follows the ramp and nothing bootstraps ``vk``, so the soma latches at slow.
     - A VDDL-level ``reset`` input holds ``mem`` low through a four-stack NMOS (about 8 uA at slow) until VDDN is up.
     - soma_ramp and soma_ramp_long benches (rows ``slow_ramp`` and ``slow_ramp_long`` at every corner), soma bench ``reset_sink_na`` (row ``edge_free_sink``).
   * - RB3
     - high
     - At fast the four-stack replica sits at 32 mV, and off branches cut by source switches alone leave a ratio of code 7 to code 0 near 2 to 3.
     - An off branch opens two drain and two source switches and is lifted to VDDN, so its drain switches see ``mem`` as their source.
     - threshold bench at every corner (``off_leak_pa``, rows ``threshold_ratio`` and ``threshold_ratio_plan``); soma bench ``rest_margin_mv`` and ``rest_margin7_mv``.
   * - RB4
     - high
     - A clamp of ``vp`` at a tenth of the firing current gives a burst only 26% of ten steady packets.
     - The axon compares ``vp`` with a replica level biased from ``ibias`` and fires a second charge pump at each spike while ``vp`` is above it.
     - axon_alone bench (row ``burst`` at every corner), spikes bench settled check.
   * - RB5
     - medium
     - A silent code-7 dendrite carries 51 pA at fast, mostly gate tunnelling of on switches at 1.32 V.
     - The code switches moved to the unit sources, so their tunnelling returns to VDDN, and the mux switches are driven from a lowered select level.
     - axon_alone ``silent_pa``; quiet bench ``load_rest_mv`` and ``spikes`` (row ``quiet``).
   * - RB6
     - high
     - An off branch with only its source lifted turns on when ``vk`` is bootstrapped, and at rest it lifts ``mem``.
     - The drain switches of an off branch stay open while its top is lifted to VDDN, so the branch never reaches ``mem``.
     - soma bench ``q_spike_fc`` and ``q_spike_c7_fc`` (VDDN charge a spike by code), ``rest_margin_mv`` and ``rest_margin7_mv``.
   * - RB7
     - high
     - Without a refractory element the spike ends as soon as ``mem`` dips below the trip, and the fast rate runs away.
     - ``vk`` falls two gate delays after ``out``, and the kick capacitor pulls ``mem`` down by about 0.4 VDDN when ``out`` falls.
     - soma bench ``reset_depth_pct`` (row ``reset_depth``, at most a third of the trip at every corner), ``rate_khz``.
   * - RB8
     - high
     - At slow ``vk`` needs over 0.3 ms to settle after power-up, so an early input latches the first spike.
     - ``reset`` also lifts ``vk`` to VDDN, and the replica pulls it down to rest within tens of microseconds.
     - soma_ramp benches and the quiet bench at slow, with the input present from the start.
   * - RB9
     - medium
     - A return switch gated at VDDN leaves ``vk`` 31 mV below the replica at slow.
     - The return switch is complementary.
     - threshold bench ``vk_offset_mv`` at every corner.
   * - RB10
     - medium
     - The ratio of fast to slow rate cannot meet a 10 to 150 kHz window.
     - The rate window is at least 8 kHz at slow and at most 250 kHz at fast (450 kHz at 0.9 nA).
     - soma bench ``rate_khz`` and ``rate_09_khz`` (rows ``rate_slow``, ``rate_fast`` and ``rate_fast_high_input``).

Review of the bench timing
--------------------------

The whole-neuron benches first ran records of fixed length, sized for the slow corner, and CI took about 400 CPU-minutes. A review of the change to benches timed by counts found the cases RC1 to RC5. RC3 and RC4 change the circuit and are taken with the soma and the threshold reference. The table gives the cases of the bench timing with the fix and the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RC1
     - high
     - A run that ends on a spike count closes the counter's window at any clock phase and stops before the shift-out (3 + 12 clocks and a level-shifter delay of 4.6 us at slow), so ``count_error`` has no value. Where nothing fires, a counted run goes on to its time-out.
     - Only the settle and the analog window are counted. The co-simulated bench sequence runs the 2 MHz clock from the deck's first request, opens the counter's window on a falling edge ten cycles later, and closes it on the fourth falling edge after the second request. The deck times both requests from the period it measured, so each edge of the counter's window falls about half a period after a spike (the spike that ends the settle and the one that ends the analog window), and the counter's window is whole clock cycles over the same periods. The shift-out follows on clock edges, and the sequence records the window's edges and the bits it took off ``sdo``. Every counted phase has a cap that fails the run (no spike for 1 ms in the spikes and power benches or 0.5 ms in the others, and a most number of window periods). The quiet bench keeps its 2 ms.
     - spikes bench at every corner (``count_error``); ``tests/test_counted_timing.tcl``, which runs the spikes bench with no input and expects it to fail at its cap.
   * - RC2
     - high
     - At tt the load fires once every three to five neuron periods, so a five-spike window splits 14% apart against the 2% settled check, and an odd count adds 2.4% of packet ripple.
     - Each analog window holds at least 12 neuron periods and closes at a spike after an even number of them, once at least four load spikes (three whole load periods) lie inside, or none where the load stays silent; a crosstalk window opens at the first spike after a load spike. Where the load fires, the settled check and the crosstalk means take the whole load periods of the window, split at a load spike.
     - spikes and crosstalk benches' settled checks (``settle_pct``, ``before_drift_pct``, ``settled_drift_pct``) at every corner; window cases of ``tests/test_spikes.tcl`` and ``tests/test_crosstalk.tcl``.
   * - RC5
     - high
     - The plan's bench table sums to about 139 CPU-minutes before the soma, axon, level-shifter and ramp benches, the faults and the drawn blocks' own configurations, 250 to 300 against 150, and over 120 minutes on two cores.
     - Every whole-neuron settle is a count of the neuron's own spikes (24 in the spikes and crosstalk benches, 16 after the crosstalk code step and in the power bench). The soma bench stops after seven spikes of each firing copy, and its copies at rest moved to a bench of their own. The axon bench counts its settle, window and burst. ``.ci/run`` records the CPU of every run and prints the table.
     - ``doc/bench_cpu.md`` from the clean-clone run on two cores; ``tests/test_bench_cpu.tcl``.
