* dendrite

.subckt dendrite vp w0 w1 w2 out vddn vss

* unit array, one row: dummy b2 b1 b2 b0 b2 b1 b2 dummy
* Every bit has its centroid on slot 4, the bit-0 unit.
* Units match M3 (0.2/20 um). Drains go straight to out, and each bit switches the sources.
xu_dummy_s0 vddn vddn vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s1 out vp s2 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b1_s2 out vp s1 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s3 out vp s2 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b0_s4 out vp s0 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s5 out vp s2 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b1_s6 out vp s1 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s7 out vp s2 vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_dummy_s8 vddn vddn vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u

* source switches, two minimum NMOS in series from vddn, gates at VDDL levels
* On the source side the channel sits at vddn, so the gate sees 1 V instead of 1.2 V and
* its tunnelling current returns to vddn instead of flowing into out. When a bit is off its
* source falls to about vp, and the pair leaks into it with a negative V_GS.
xs_b0_top vddn w0 s0_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b0_bottom s0_mid w0 s0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b1_top vddn w1 s1_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b1_bottom s1_mid w1 s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b2_top vddn w2 s2_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b2_bottom s2_mid w2 s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* estimated wire loads
cw_vp vp vss 3f
cw_s0 s0 vss 0.5f
cw_s1 s1 vss 0.8f
cw_s2 s2 vss 1.2f
cw_out out vss 2f

.ends dendrite
