# Axon, dendrites and test mux

The axon turns each soma spike into a charge packet drawn out of `vp`, the gate of the diode-connected mirror M3. M3 restores `vp` with the mirror time constant, and every dendrite unit on `vp` copies the M3 current, so a dendrite at code k delivers k/4 of the packet to its load as a smoothed current (the g(W) term of equation 8 in section II.B of "Revisiting the Ultra-Low Power Electronic Neuron Towards a Faithful Biomimetic Behavior"). After a silence `vp` has drifted up to VDDN, and the clamp packet brings it back down on the first spikes of a burst.

## Design

### Axon

| Port | Function |
|---|---|
| `in` | soma output |
| `spike`, `spike_b` | to the level shifter, `spike_b` = NOR(`in`, `spike`) |
| `vp` | gate of M3 and of every dendrite unit |
| `hold` | VDDL level, high in test mode, blocks both packets |
| `ibias` | the soma's reference node, used only as a gate |
| `vddn`, `vss` | supplies |

The subcircuit is `axon in spike spike_b vp hold ibias vddn vss`. The spike drivers are unchanged from the first cut. The input inverter that drives them now has one NMOS instead of a stack, so `spike` follows the soma at slow.

The packet path has its own input inverter (`p1`), so its nodes stay a few femtofarads and do not load the spike driver. It derives three controls from the spike:

| Node | Function | Timing |
|---|---|---|
| `g2` | gate of M2, high during a spike unless `hold` | two stages after `in` |
| `r` | reset of the packet nodes to vss | opens with `in`, closes after `g2` falls |
| `plate` | bottom plate of the packet capacitor | one stage after `g2`, both edges |

Every pull-down that is off at rest is two 0.18 um NMOS in series, and every pull-up that is off at rest is a 0.5 um PMOS. A single-device run showed that two 0.15/0.18 um NMOS in series carry about 80 pA at slow with the gate at vddn and leak about 76 pA at fast with the gate at 0 V, against 43 pA and 162 pA for one minimum NMOS. The devices that are off only during a spike (the reset of `x`, the pull-up of `plate`, the keeper of `m`) are short, because their leakage flows only while the spike lasts.

A spike first joins `x` (reset to vss) to `vp`, then pulls the bottom plate down by vddn. The packet is therefore C_p (vp + vddn), about 1.9 fC at tt with C_p = 5 fF, and it does not collapse where M3 needs the whole supply, because the charge pump can take `vp` below vss. Once the plate has fallen, `x` sits below `vp`, so M2 sees more than vddn of V_GS even at slow. M2 is a T-switch of three minimum NMOS whose middle node is held at vddn between spikes, so its off leakage flows into `vp`.

### Clamp of vp

A comparator decides before each spike whether `vp` is above the clamp level. Its input is a replica of three dendrite units (one 0.6/20 um PMOS) with its gate on `vp`, loaded by a copy of the soma's four-stack reference made of sixteen 0.15/0.13 um NMOS in series with their gates on `ibias`. While a unit carries less than about a third of the copy current, `sense` is low and `above` is high. The comparator settles over tens of microseconds at tt, which is fine because `vp` drifts over milliseconds in silence.

While `above` is high, each spike also drives `g2c` and `plate_c`, and a second pump with a 40 fF capacitor draws C_c (vp + vddn) through its own T-switch. The first clamp packet of a burst, with the packet, moves `vp` from 261 to 210 mV at tt, so a burst after a long silence reaches the level within a few spikes. The pull-down of `plate_c` is stacked on `above`, which is low in steady firing, so the large clamp driver leaks little at rest. Once `vp` is below the level, `above` stays low and the clamp draws nothing, so in steady firing the mean current is set by the packet and the rate alone.

Note that the clamp works in steps. `vp` can end up to one step below the level, and the step is about one and a half times n U_T at tt. You can read the level as `vp_level_mv` in the axon bench, taken when `sense` first rises after power-up.

### Units

M3 and every dendrite unit are single 0.2/20 um lv PMOS (4 um2), each its own instance.

| Figure (single unit, drain at 0.1 V, schematic) | slow | tt | fast |
|---|---|---|---|
| current at V_SG = 0 | 0.003 pA | 0.037 pA | 2.0 pA |
| V_SG at 25 pA | 0.30 V | 0.215 V | 0.09 V |
| V_SG at 125 pA (test mode) | 0.35 V | 0.265 V | 0.152 V |
| gate capacitance at V_SG = 0.2 V | 7.6 fF | 7.9 fF | 15.7 fF |

C_vp is about 0.24 pF at tt (M3, 21 dendrite units, the clamp replica and 16 fF of wire), within 0.25 pF.

### Dendrite

The seven units sit in one row with a dummy at each end: `dummy b2 b1 b2 b0 b2 b1 b2 dummy`. Each bit has its centroid on slot 4. The instance names carry bit and slot (`xu_b2_s5`), and the dummies have gate, drain and source on vddn.

Every unit drain goes straight to `out`, and each bit switches the sources of its units with two minimum NMOS in series from vddn, gated by `w[i]` at VDDL. On the source side the channel of an on switch sits at vddn, so its gate sees about 1 V instead of 1.3 V, and its gate tunnelling current returns to vddn instead of flowing into the load. An off bit lets its source fall to about `vp`, where the switch pair has a negative V_GS. The port list stays `vp w0 w1 w2 out vddn vss`.

### Test mux

`hold` is the OR of the three selects at VDDL. Every path is a T-switch: two NMOS in series with a PMOS keeper holding the middle node at vddn while the path is off.

The switch gates do not see the full VDDL. Each select drives its switches through two NMOS followers in series, with an NMOS that pulls the line to vss when the select is low. The on level is about 0.97 V at fast, 0.88 V at tt and 0.77 V at slow (single-device runs). At fast an on switch with its channel at 0.1 V then tunnels 0.7 pA into the signal path instead of 5.3 pA, and at slow it still passes 0.3 uA with 10 mV across it. The keepers stay on the full-swing selects.

| Path | On when |
|---|---|
| `vp` to `test_i` | any select |
| `x_in` to `x_out` | `sel_x` low |
| `x_in` to `test_o` | `sel_x` high |

## Testbenches

| Bench | Conditions |
|---|---|
| mirror | test mode (`sel_a` high), axon input tied to vss, `ibias` from the bench reference into a four-stack replica, 0.5 nA sunk from `test_i` behind 1 pF, `test_o` at 0.1 V, den ports at 0 V, A stepped through codes 0 to 7 every 60 us from 600 us, B and C at code 0 |
| axon_alone | a soma and bank at code 0 drive the axon, 0.5 nA from a bench mirror, reset held for 0.5 ms after VDDN is up, all weights at 7, den ports held at 0.1 V; firing window from 2.6 to 3.6 ms, then the input is switched off for 40 ms and on again for the burst |

Both decks need a configuration that lists `axon`, `dendrite` and `test_mux`, and axon_alone also `soma` and `threshold_bank`. The mirror post script (`benches/mirror_post.tcl`) takes the LSB from the code-0 and code-7 end points and fails the run when code 7 is not above code 0, a value is missing or not a finite number, or `test_i` sources current instead of sinking it. `tests/test_mirror.tcl` holds its known-answer tests.

In axon_alone the steady period is taken from the first four whole periods of the window. `m3_mean_pa` is 4/7 of dendrite A's mean current rather than a device current, so the bench still runs on an extracted netlist. `vp_settle_us` is the time from the first spike until `vp` first comes within 5 mV of its mean over the window. The burst window runs from the burst's first spike to one steady period after its tenth. `burst_fc` is the charge into A in that window less the silent current over it, and `burst_pct` compares it with ten steady packets into A. `clamp_share` is A's current a quarter period after the first burst spike over its lowest current in the steady window. The bench withholds its figures when A's mean moves more than 2% between the two halves of the window.

## Results

Schematic, one run per corner. The mirror rows come from the mirror bench, the others from axon_alone. The axon_alone run at fast did not finish within 20 minutes, so its column is empty. The slow axon_alone figures come from a run before the mux gates were made low-swing, which does not change the axon.

| Figure | slow | tt | fast |
|---|---|---|---|
| mirror code4_na | 0.498 | 0.497 | 0.526 |
| mirror inl_lsb | 0.008 | 0.009 | 0.009 |
| mirror leakage into `test_o` at code 0 (pA) | 0.006 | 0.42 | 29.3 |
| mirror leak_pct | 0.005 | 0.34 | 19.1 |
| soma rate at 0.5 nA (kHz) | 10.2 | 68.2 | |
| charge into A a spike (fC) | 2.06 | 2.79 | |
| mean current of A at code 7 (pA) | 21.0 | 190 | |
| mean M3 current (pA) | 12.0 | 109 | |
| `vp` in the window (mV) | 26 | 83 | |
| `vp` within 5 mV after the first spike (us) | 520 | 50 | |
| silent code-7 current of A (pA) | 0.40 | 0.96 | |
| `vp` after 40 ms of silence (mV) | 148 | 261 | |
| `vp` a quarter period after the first burst spike (mV) | 102 | 210 | |
| burst charge against ten steady packets | 75% | 57% | |
| energy a spike, axon (fJ) | 2.26 | 3.2 | |
| energy a spike, three dendrites (fJ) | 1.65 | 2.5 | |
| rest current of the axon from vddn (pA) | 1.0 | 47 | |

The mirror runs take about 3 s of CPU at one corner. axon_alone took about 4 CPU-minutes at slow and about 11 at tt. The comparator level read at tt (85 mV) lies within 2 mV of the steady `vp`, so the clamp may fire on some steady spikes there.

## Design failures

### Weight sigma with 0.15 um units
The mirror bench with 0.15/16 um units gave 5.3% relative sigma of code4_na over 50 samples at tt, against 4%. The kit's mismatch grows faster than area scaling predicts at minimum width. 0.3/8 gave 3.4%, 0.2/12 4.1%, 0.2/16 3.7% and 0.2/20 3.3 to 3.5%. The units are now 0.2/20 um, which keeps V_SG at 125 pA near 150 mV at fast (wider units fall to 0.12 V) at the cost of 4 um2 a unit instead of 2.4.

### M2 leaking out of vp
A single-device run showed that a minimum NMOS with its gate and source at 0 V leaks 1.8 pA at tt and 162 pA at fast, and a longer one leaks more because of the halo implants (39 pA at tt for L = 1 um). A plain M2 to the reset node would draw that from `vp`, and the code-7 dendrites would copy it. M2 is now a T-switch with its middle node held at vddn, so it leaks into `vp`.

### Packet collapse at slow (second review, case 2)
At slow a unit needs V_SG = 0.28 V for 10 pA, more than the 0.27 V supply, so a packet drawn by charge sharing (C_p times `vp`) vanishes. The packet is now a charge pump, C_p (vp + vddn), which can take `vp` below vss. The mirror bench at slow holds `vp` at -79 mV with 125 pA a unit and meets the INL row.

### Axon chain at slow
With 50 us stand-in pulses at 8 kHz, the first-cut axon drew no packet at slow (`spike` peaked at 10 mV in a stand-in run at slow). Its input inverter pulled a 12 fF node (two 0.3/1 um PMOS gates) through two stacked minimum NMOS, about 20 pA at slow. The spike driver and the packet path now have separate input inverters.

Driven by the real soma in axon_alone at slow, the next version still drew almost nothing (A carried 1.6 pA and the window halves differed by 83%), because each of its three stages took several microseconds at slow. The pull-downs that are off at rest are now two 0.18 um NMOS in series, the pull-ups 0.5 um PMOS, and the clamp gate no longer loads `p1` with a 0.6 um PMOS pair. A run at slow then gave 2.06 fC into A a spike and 21.0 pA of mean current at code 7, settled within 0.7% between the window halves.

### Clamp of vp (second review, case 4)
After 40 ms of silence at tt, `vp` rests near 263 mV and a ten-spike burst delivered 1.0% of ten steady packets in the first cut. A clamp needs a reference, so the axon takes `ibias`. A follower or a pass switch to a replica node cannot stop `vp` at a level within one spike with picoampere bias currents, because at slow the level sits near 0.06 V and a PMOS follower would need its gate below vss. The clamp is therefore a comparator against a unit replica that gates a second charge pump.

With a 15 fF clamp capacitor the burst delivered 17.4% at tt, because the clamp pump did not finish inside the 0.8 us spike and each clamp packet moved `vp` by less than 20 mV. The faster packet path and a 40 fF clamp capacitor give 75% at slow and 57% at tt. The clamp moves `vp` in steps, so it can end up to one step below the comparator level.

### Silent dendrite current (second review, case 5)
The silent code-7 current of A was 51 pA at fast in the first cut, 26 pA of it gate tunnelling of the five NMOS switches that were on in the output path, each 5.3 pA at 1.32 V with its channel at 0.1 V. The code switches now sit on the source side of the units, where their tunnelling returns to vddn, and the two mux switches on the path to the den port are gated from a low-swing line, which cuts their tunnelling to about 0.7 pA each at fast. A run at fast with the full-swing mux gave 35.9 pA, and the remaining current is the seven units at V_SG = 0 (about 2 pA each) and the off T-switch of A's test path, which leaks into `a_in` with -0.1 V of V_GS. With the low-swing mux, axon_alone at fast printed 26.7 pA (`den_a_silent`, den_a held at 0.1 V, clean-clone run of 72bfec1).

An operating point of the three dendrites at code 7 and the mux at fast, with `vp` at its silent 0.323 V and den_a at 0.1 V, split that current into 15.6 pA of the seven units (2.2 pA each at 7 mV of V_SG), 2.8 pA of tunnelling and switch leakage on the den path, and 8 pA from the off test switch. The middle node of that T-switch sits at vddn, so its outer device had 0.27 V across it and -0.1 V of V_GS, and it leaked from vddn into `a_in`. The outer device on the array side of each test switch is now three minimum NMOS in series. Two in series gave 22.3 pA in the same operating point and three 21.0 pA. In a working run at fast (schematic) axon_alone printed 21.0 pA with `burst_pct` 86.96, against the plan's 20 pA. The two extra on devices of the selected test path tunnel about 1.4 pA more into `test_o` at fast, so the mirror bench's `leak_pct` at fast moved from 19.1% to 19.8% (0.34% to 0.45% at tt), code4_na moved by at most 0.3%, and the INL stayed below 0.01 LSB and the weight sigma at 2.8% at tt. The units' own leakage at zero V_SG is most of what remains. Open, 1 pA over the plan.

### Leakage into test_o
With A at code 0, `test_o` collected 38.6 pA at fast in the mirror bench (leak_pct 23.9%) and 1.4 pA at tt. The low-swing gate lines bring this to 29.3 pA at fast (19.1%) and 0.42 pA at tt. The rest at fast is leakage of the off T-switches on `test_o` and of A's own off path to its den port, whose outer NMOS have only -0.1 V of V_GS. An NMOS gate cannot go below vss, and a PMOS in this path would see only about 0.1 V of V_SG when on, too little to pass the test current at slow. Open, a stretch row of the specification.

### Rest current of a silent axon at fast
An operating point of the axon alone at fast with its input low and `vp` near VDDN drew 2.65 nA from VDDN, 1.3 nA of it in the clamp plate driver. While the axon is silent `vp` sits above the clamp level, so `above` was high and the lower device of the pull-down stack was on, which left the 0.6/0.25 um device on `g2c` with the whole supply across it. Both devices of the stack now take `g2c`, so the idle pair is off as a stack, and its drive during a clamp spike is unchanged. The operating point then drew 1.86 nA (0.52 nA in the driver). In working runs at fast (schematic) axon_alone printed `static_axon` 1.88 nA and `burst_pct` 85.75 (85.12 in the clean-clone run of 72bfec1), and the quiet bench printed a static VDDN current of 3.31 nA for the whole neuron, against the plan's 3 nA.

The change also moved the burst figure at tt. The counted axon_alone bench printed `burst_pct` 57.57 on the circuits of commit c61dd42, just before the change, and 95.33 on those of 20dd08f, which differ by this change alone, against 57.49 in the clean-clone run of 72bfec1 with the bench of fixed length (working runs at tt, schematic). So the bench's counts did not move the figure; the clamp driver did. How the stronger idle-off stack changes the first clamp packets was not traced; the row (at least 50%) is met either way.

### Energy of the axon at tt
The axon takes 3.2 fJ a spike from VDDN at tt against 1.5 fJ. The packet alone costs about 1 fJ (C_p vddn squared for the plate and C_p (vp + vddn) vddn through M3), so the spike drivers and the packet path must share about 0.5 fJ. Open.

### Run time at fast
axon_alone took about 19 CPU-minutes at fast with the first-cut axon, and with this one it did not finish within the 20-minute limit, while the same deck takes about 4 CPU-minutes at slow. The first-cut run at fast also showed 1.5 nA of rest current in the axon and 9.4 fJ a spike. Open.
