* soma
.subckt soma mem out out_b vk ibias vddn vss

* membrane, 18 fF plus about 5 fF of wire, gates and drains, so that the 0.19 V trip holds 4.3 fC
xcm mem vss cap_cmim w=3.4u l=3.4u

* sensing inverter
* L = 1 um PMOS here and in the output inverters: the same drive as minimum length at tt and
* a fifth of its leakage at fast
xmn1 sense mem vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 sense mem vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sodium feedback
* Long channel keeps the pull-up below the lifted MN_K drive and its leakage into mem near 0.1 pA
xmpna mem sense vddn vddn sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output inverters
* out_b is taken from out, not from the sensing node, so that the axon gets a true complement
* and the lift and return devices switch on full-swing edges
xmn2 out sense vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2 out sense vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn3 out_b out vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp3 out_b out vddn vddn sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MN_K base unit, same geometry as the replica and the bank units
xmk mem vk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* C_K holds vk, 3 fF plus about 3 fF of MN_K gates
xck vk vss cap_cmim w=1.4u l=1.4u

* potassium lift
* Charges C_K from out while the spike is high, so the spike always ends even when out only follows
* a slow supply ramp. The 3 um length sets the spike width.
xmkc vk out_b out vddn sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* return to rest
* Off during the spike, then shares the lifted charge of vk into the replica node
xmrel vk out_b ibias vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica of one MN_K unit, sets the rest level of vk from ibias
xmr ibias ibias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads (estimated)
cwmem mem vss 1f
cwout out vss 3f
cwoutb out_b vss 2f
cwsense sense vss 1f
cwvk vk vss 1f
cwib ibias vss 0.5f
.ends soma
