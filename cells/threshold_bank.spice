* threshold bank
.subckt threshold_bank mem vk thr0 thr1 thr2 vddn vss

* Each branch is 1, 2 or 4 MN_K units of four 0.15/0.13 um in series, like the base unit and
* the replica. A set bit joins the branch to mem and vss. A clear bit opens both switches
* and lifts the branch's top to vddn, so the drain switch sees mem as its source and stays
* off, also while vk is bootstrapped. Two drain switches in series halve what the lifted
* branch leaks into mem at rest, and two source switches halve the static current that
* the lifted branch passes to vss.

* bit 0, 1 unit
xd0_1 mem thr0 d0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd0_2 d0 thr0 t0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlift0 t0 thr0 vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk0a_1 t0 vk k0a_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk0a_2 k0a_1 vk k0a_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk0a_3 k0a_2 vk k0a_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk0a_4 k0a_3 vk s0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs0_1 s0 thr0 sb0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs0_2 sb0 thr0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1, 2 units
xd1_1 mem thr1 d1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1_2 d1 thr1 t1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlift1 t1 thr1 vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1a_1 t1 vk k1a_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1a_2 k1a_1 vk k1a_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1a_3 k1a_2 vk k1a_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1a_4 k1a_3 vk s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1b_1 t1 vk k1b_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1b_2 k1b_1 vk k1b_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1b_3 k1b_2 vk k1b_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1b_4 k1b_3 vk s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs1_1 s1 thr1 sb1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs1_2 sb1 thr1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 2, 4 units
xd2_1 mem thr2 d2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2_2 d2 thr2 t2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlift2 t2 thr2 vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2a_1 t2 vk k2a_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2a_2 k2a_1 vk k2a_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2a_3 k2a_2 vk k2a_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2a_4 k2a_3 vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2b_1 t2 vk k2b_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2b_2 k2b_1 vk k2b_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2b_3 k2b_2 vk k2b_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2b_4 k2b_3 vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2c_1 t2 vk k2c_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2c_2 k2c_1 vk k2c_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2c_3 k2c_2 vk k2c_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2c_4 k2c_3 vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2d_1 t2 vk k2d_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2d_2 k2d_1 vk k2d_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2d_3 k2d_2 vk k2d_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2d_4 k2d_3 vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2_1 s2 thr2 sb2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2_2 sb2 thr2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads (estimated)
cwmem mem vss 1f
cwvk vk vss 1f
cwt0 t0 vss 0.3f
cwt1 t1 vss 0.4f
cwt2 t2 vss 0.6f
cws0 s0 vss 0.3f
cws1 s1 vss 0.4f
cws2 s2 vss 0.6f
.ends threshold_bank
