* dendrite

.subckt dendrite vp w0 w1 w2 out vddn vss

* unit array, one row: dummy b2 b1 b2 b0 b2 b1 b2 dummy
* Every bit has its centroid on slot 4, the bit-0 unit.
* Units match M3 (0.2/20 um).
xu_dummy_s0 vddn vddn vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s1 d2 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b1_s2 d1 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s3 d2 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b0_s4 d0 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s5 d2 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b1_s6 d1 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_b2_s7 d2 vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xu_dummy_s8 vddn vddn vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u

* code switches, gates at VDDL levels
* Drain side and NMOS: strongly on at V_GS near 1 V, so the drop and its mismatch vanish.
* Minimum size: shortest L has the least off leakage in this kit.
* Each on switch passes gate tunnelling from its code line into out (0.6 pA at tt, 5 pA at fast).
xs_b0 d0 w0 out vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b1 d1 w1 out vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_b2 d2 w2 out vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* estimated wire loads
cw_vp vp vss 3f
cw_d0 d0 vss 0.5f
cw_d1 d1 vss 0.8f
cw_d2 d2 vss 1.2f
cw_out out vss 2f

.ends dendrite
