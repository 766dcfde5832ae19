* Level shifter, VDDN spike to VDDL

* The spike pulls y down directly through xmn1, so the rising output edge needs no
* mirror and meets no contention while spike_b still lags. spike_b releases y
* through a PMOS mirror of its own current, and that mirror is cut once y is back
* high, so neither state draws more than leakage. A mirror of three times the
* off current of xmn1 keeps y high at rest and through power-up, when VDDN and
* both inputs are still at 0 V, and tracks it over every corner.

.subckt level_shifter in in_b out vddl vss

* set
* Long channel for its low threshold: 12 nA at 0.27 V at ss 0 C, under 3 fF of gate.
xmn1 y in vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset mirror, ratio 3
* Narrow input for a small load on spike_b; the ratio 3 charges y fast with little diode current.
xmn2 r2 in_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmncut m1 cut r2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp3 m1 m1 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp4 y m1 vddl vddl sg13_lv_pmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* leakage keeper
* Same type and length as xmn1 at three times its width, so it wins only over leakage.
xmnleak l1 vss vss vss sg13_lv_nmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmpl1 l1 l1 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpl2 y l1 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset cut
* cut rises as soon as y falls, and falls after y is back high at the pace of the
* in_b current in xmnc2, so the reset mirror stays on until y has swung fully.
xmpc cut y vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnc1 cut y cs vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnc2 cs in_b vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffer
* The first inverter sees the slow y edge: its long PMOS limits the crowbar
* current, and its short NMOS pulls yb down fast on the reset edge.
xmn3 yb y vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp3b yb y vddl vddl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn5 z yb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp5 z yb vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Drives a flop clock pin and its wire, about 10 fF, within 2.5 ns.
xmn6 out z vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp6 out z vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
cwy y vss 1f
cwyb yb vss 0.5f
cwz z vss 0.5f
cwm1 m1 vss 0.5f
cwcut cut vss 0.5f

.ends
