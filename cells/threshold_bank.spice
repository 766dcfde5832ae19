* threshold bank
.subckt threshold_bank mem vk thr0 thr1 thr2 vss

* MN_K units match the base unit and the replica in the soma (0.15/0.13 um). Every code switch
* is a minimum device: with VDDL on its gate the four-unit branch still drops only microvolts,
* and a narrow switch leaks least when off.

* bit 0, one unit
xk0a mem vk s0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs0 s0 thr0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1, two units
xk1a mem vk s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1b mem vk s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs1 s1 thr1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 2, four units
xk2a mem vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2b mem vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2c mem vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2d mem vk s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2 s2 thr2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads (estimated)
cwmem mem vss 1f
cwvk vk vss 1f
cws0 s0 vss 0.3f
cws1 s1 vss 0.3f
cws2 s2 vss 0.5f
.ends threshold_bank
