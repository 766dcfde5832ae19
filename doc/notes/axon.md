# Axon, dendrites and test mux

The axon turns each soma spike into a fixed charge packet drawn out of `vp`, the gate of the mirror transistor M3. M3 restores `vp` with the mirror time constant, and every dendrite unit on `vp` copies the M3 current, so a dendrite at code k delivers k/4 of the packet to its load as a smoothed current (the g(W) term of equation 8 in section II.B of "Revisiting the Ultra-Low Power Electronic Neuron Towards a Faithful Biomimetic Behavior").

## Design

### Axon

The axon buffers the soma output into `spike` and `spike_b` and derives three packet controls from it:

| Node | Function | Timing |
|---|---|---|
| `g2` | gate of M2, high during a spike unless `hold` | one stage after `in` |
| `r` | reset of the packet node `x` to vss | opens with `in`, closes after `g2` falls |
| `plate` | bottom plate of the packet capacitor | one stage after `g2`, both edges |

A spike first joins `x` (reset to vss) to `vp`, then pulls the bottom plate down by vddn. The packet is therefore C_p (vp + vddn), about 1.8 fC at tt with C_p = 5 fF, and it does not collapse when M3 needs the whole supply: the charge pump can take `vp` below vss. M2 is a T-switch of three minimum NMOS whose middle node is held at vddn between spikes, so its off leakage flows into `vp` and lowers the mirror current instead of raising it. `hold` (VDDL level, high in test mode) pulls `g2` low, so no packet is drawn while the tester forces `test_i`.

### Units

M3 and every dendrite unit are single 0.2/20 um lv PMOS (4 um2), each its own instance.

| Figure (single unit, drain at 0.1 V, schematic) | slow | tt | fast |
|---|---|---|---|
| current at V_SG = 0 | 0.003 pA | 0.037 pA | 2.0 pA |
| V_SG at 25 pA | 0.30 V | 0.215 V | 0.09 V |
| V_SG at 125 pA (test mode) | 0.35 V | 0.265 V | 0.152 V |
| gate capacitance at V_SG = 0.2 V | 7.6 fF | 7.9 fF | 15.7 fF |

C_vp is about 0.215 pF at tt (25 gates and 16 fF of wire), within 0.25 pF.

### Dendrite

The seven units sit in one row with a dummy at each end: `dummy b2 b1 b2 b0 b2 b1 b2 dummy`. Each bit has its centroid on slot 4. The instance names carry bit and slot (`xu_b2_s5`), and the dummies have gate, drain and source on vddn. Each bit has one minimum NMOS code switch on the drain side, driven directly by `w[i]` at VDDL. Its on drop is negligible at any corner, so the port list stays `vp w0 w1 w2 out vddn vss` and no vddl port is needed.

### Test mux

`hold` is the OR of the three selects at VDDL. Every path is a T-switch: two NMOS in series, gated at VDDL, with a PMOS keeper holding the middle node at vddn while the path is off. The outer NMOS then sees a negative V_GS and leaks toward `vp` or `test_o`, never out of `vp`.

| Path | On when |
|---|---|
| `vp` to `test_i` | any select |
| `x_in` to `x_out` | `sel_x` low |
| `x_in` to `test_o` | `sel_x` high |

## Testbenches

| Bench | Conditions |
|---|---|
| mirror | test mode (`sel_a` high), axon input tied to vss, 0.5 nA sunk from `test_i` behind 1 pF, `test_o` at 0.1 V, den ports at 0 V, A stepped through codes 0 to 7 every 60 us from 600 us, B and C at code 0 |
| axon_alone | 3 us pulses at 70 kHz through 10 MOhm from 30 us to 2.53 ms, then 40 ms of silence and a ten-spike burst, all weights at 7, den ports held at 0.1 V, figures taken from 1.53 to 2.53 ms |

Both decks instantiate `axon`, `dendrite` and `test_mux` and need a configuration that lists these three cells. The mirror post script (`benches/mirror_post.tcl`) takes the LSB from the code-0 and code-7 end points and fails the run when code 7 is not above code 0, a value is missing or not a finite number, or `test_i` sources current instead of sinking it. `tests/test_mirror.tcl` holds its known-answer tests.

In axon_alone, `m3_mean_pa` is 4/7 of dendrite A's mean current rather than a device current, so the bench still runs on an extracted netlist. `vp_settle_us` is the time from the first spike until `vp` first comes within 5 mV of its mean over the window. `burst_fc` is the charge into A in the 140 us after the burst starts, less the silent charge over 140 us, and `burst_pct` compares it with ten times the steady packet into A (the g(W) rule). The bench withholds its figures when A's mean moves more than 2% between the two halves of the window.

## Results

Schematic, one run per corner.

| Figure | slow | tt | fast |
|---|---|---|---|
| mirror code4_na | 0.498 | 0.498 | 0.548 |
| mirror inl_lsb | 0.001 | 0.005 | 0.020 |
| mirror dnl_lsb | 0.001 | 0.006 | 0.033 |
| mirror leak_pct | 0.11 | 1.26 | 33.3 |
| mirror vp (V) | -0.079 | 0.035 | 0.179 |
| weight sigma at code 4, 50 samples (signoff's statistic, `.ci/run` at commit 0dbabac) | | 2.6% | |
| axon_alone charge into A a spike (fC) | no packet | 3.11 | 5.40 |
| mean M3 current (pA) | no packet | 124 | 216 |
| vp within 5 mV after the first spike (us) | | 373 | 143 |
| silent code-7 current of A (pA) | | 3.6 | 51 |
| energy a spike, axon (fJ) | | 3.0 | 6.8 |
| energy a spike, three dendrites (fJ) | | 2.8 | 4.8 |
| rest current of the axon from vddn (pA) | | 7.0 | 512 |
| rest current of the mux from vddn (pA) | | 2.2 | 211 |
| burst charge against the g(W) rule | | 1.0% | 23% |

The mirror bench takes 0.2 s of CPU in ngspice at one corner (about 2 s with signoff). axon_alone takes about 23 s at tt and 35 s at fast, and fails at slow because no packet is drawn there.

## Design failures

### Weight sigma with 0.15 um units
The mirror bench with 0.15/16 um units gave 5.3% relative sigma of code4_na over 50 samples at tt, against 4%. The kit's mismatch grows faster than area scaling predicts at minimum width. 0.3/8 gave 3.4%, 0.2/12 4.1%, 0.2/16 3.7% and 0.2/20 3.3 to 3.5%. The units are now 0.2/20 um, which keeps V_SG at 125 pA near 150 mV at fast (wider units fall to 0.12 V) at the cost of 4 um2 a unit instead of 2.4.

### M2 leaking out of vp
A single-device run showed that a minimum NMOS with its gate and source at 0 V leaks 1.8 pA at tt and 162 pA at fast, and a longer one leaks more because of the halo implants (39 pA at tt for L = 1 um). A plain M2 to the reset node would draw that from `vp`, and the code-7 dendrites would copy it. M2 is now a T-switch with its middle node held at vddn, so it leaks into `vp`.

### Packet collapse at slow (second review, case 2)
At slow a unit needs V_SG = 0.28 V for 10 pA, more than the 0.27 V supply, so a packet drawn by charge sharing (C_p times `vp`) vanishes. The packet is now a charge pump, C_p (vp + vddn), which can take `vp` below vss. The mirror bench at slow holds `vp` at -79 mV with 125 pA a unit and meets the INL row, which shows that M3 and the arrays work below vss. The firing case at slow could not be run because the axon chain does not switch there (below).

The leakage half of case 2 is still open. A unit leaks 2.0 pA at V_SG = 0 at fast, against the 0.57 pA that a 4 pA code-7 budget allows, and the ratio of slow drive at 0.27 V (7.1 pA) to fast leakage is 3.6 where 17.5 is needed. A well bias that rises above vddn at fast needs a port for the shared n-well of M3 and the arrays, which the fixed port lists do not have.

### Slow burst after silence (second review, case 3)
After 40 ms of silence at tt, `vp` rests at 264 mV (V_SG 36 mV). A ten-spike burst at 70 kHz then delivers 0.33 fC into A in 140 us, 1.0% of the 31.1 fC that ten steady packets would give. At fast it delivers 23%. The charge is not lost: the packets lower `vp`, and M3 returns it over milliseconds, because the mirror time constant at picoamperes is that long. The fix of case 3 (pull `vp` to a replica level at each spike, then draw the packet) needs a reference current or voltage in the axon. The fixed axon port list has none, so case 3 is still open. A port carrying a replica of the dendrite unit biased from `ibias` would serve.

### Silent dendrite current at tt
The silent code-7 current of A is 3.6 pA at tt against 1 pA. The units carry 0.5 pA of it. Most of the rest is gate tunnelling of the five NMOS switches that are on in the output path (three code switches and the two NMOS of the mux T-switch). A single-device run of a minimum NMOS with its gate at VDDL and its channel at 0.1 V gives 0.57 pA of gate current at tt and 5.3 pA at fast, all of which flows into the output. Open.

### Leakage into test_o
At tt, `test_o` collects 1.6 pA with A at code 0 (leak_pct 1.26%) against 0.5 pA. Most of it is the gate tunnelling of the two on NMOS of A's own T-switch to `test_o`. Open.

### Leakage at fast
With A at code 0, `test_o` collects 60 pA at fast (leak_pct 33% against the 2% stretch row), and the silent code-7 current is 51 pA. A variant of the mirror bench with every select low, which leaves only the three off T-switches on `test_o`, reads 0.18 pA at tt and 24 pA at fast, against 0.3 pA a switch. An off NMOS with its gate at 0 V and its source at 0.1 V leaks 7 to 8 pA at fast, the units leak 2 pA each at V_SG = 0, and each on switch adds 5.3 pA of gate tunnelling at 1.32 V. Open. A silent current near 50 pA exceeds the next soma's 30 to 60 pA threshold, so the quiet row at fast is at risk.

### Axon chain at slow
At slow the axon draws no packet from 3 us pulses, nor from 8 us pulses at 35 kHz. A minimum NMOS carries 43 pA at 0.27 V and 0 C, and a 0.3/0.5 PMOS about 0.17 nA, so each node of a few femtofarads takes 5 to 25 us to switch, and the reset cannot hold `x` against the plate. Longer NMOS (0.15/0.25, 0.64 nA at slow) and 0.3/0.3 PMOS were tried. There was still no packet at slow, and the rest current of the axon reached 55 pA at tt and 5.5 nA at fast (13.6 pA and 1.0 nA with the first sizing), so the first sizing was kept. Stacking the NMOS that are off at rest and lengthening the two PMOS that are off at rest to 1 um later halved the rest current (7.0 pA at tt, 0.51 nA at fast) at no cost at tt. At slow the on current of any lv device is close to its off current at fast, so a chain that switches in 1.5 us at slow leaks several nanoamperes at fast. Open.
