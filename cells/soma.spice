* soma
.subckt soma mem out out_b vk ibias reset vddn vss

* membrane
* C_m and the kick capacitor share mem, about 30 fF with gates and wire
xcm mem vss cap_cmim w=3.2u l=3.2u

* kick capacitor
* The falling edge of out pulls mem down by about a quarter of VDDN while MN_K is still
* lifted, so mem ends below a third of the trip at every corner and each spike removes a
* charge set by capacitor ratios. Its rising edge adds to the sodium feedback.
xckick out mem cap_cmim w=2.2u l=2.2u

* sensing inverter
* The NMOS is off at rest, so it is short for low leakage. The PMOS is off only during a
* spike and ends it, so it is wide and 1 um long, the strongest lv PMOS at slow.
xmn_sense sense mem vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_sense sense mem vddn vddn sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sodium feedback, cut while out is high
* The cut leaves MN_K nothing to fight once the spike has started.
xmp_cut na out vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_na mem sense na vddn sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* spike output
* out swings C_K and the kick capacitor. The PMOS is wide for the rise at slow; the
* NMOS is off only during a spike, so a leaky 0.3 um length costs nothing at rest.
xmp_out out sense vddn vddn sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_out out sense vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_outb out_b out vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_outb out_b out vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bootstrap driver, two stages behind out
* vk rises two gate delays after out and falls two after it, so every spike lasts longer
* than the axon's packet sequence at each corner, and mem keeps being discharged after
* out has fallen, which resets it deep.
xmp_kb kb out vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_kb kb out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_k k kb vddn vddn sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_k k kb vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MN_K base unit, four 0.15/0.13 um in series like every bank unit and the replica
xmk_1 mem vk mk_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk_2 mk_1 vk mk_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk_3 mk_2 vk mk_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk_4 mk_3 vk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* C_K bootstraps vk above vddn on the rising edge of k
* About 30 fF against 10 fF of stacked gates and wire, so vk rises by three quarters of vddn.
xck k vk cap_cmim w=4.4u l=4.4u

* one-way floor
* PMOS diode from k, off whenever vk is above k, so it never bleeds the bootstrap.
xmp_floor vk vk k vddn sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* return of vk to the replica between spikes
* Complementary, because at slow the replica sits within a few mV of vddn where the NMOS
* alone has no drive. The PMOS gate is hold = out or k, high from the rise of out to the
* fall of k, so the PMOS never sees vk moving while its gate is low. Gated by k itself it
* dumped the bootstrap into ibias on both edges.
xmp_hold_1 hold out_b vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_hold_2 hold kb vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_hold_1 hold out_b hold_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_hold_2 hold_1 kb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ret_1 vk kb ret vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_ret_2 ret kb ibias vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ret_1 vk hold ret_p vddn sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_ret_2 ret_p hold ibias vddn sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ibias decoupling
* The return switches couple a few tenths of a fC into ibias on every edge. On the replica
* gates alone that moved ibias by 27 mV a spike at tt; 20 fF holds it to a few mV.
xcib ibias vss cap_cmim w=3.6u l=3.6u

* replica of one MN_K unit, sets the rest level of vk from ibias
xmr_1 ibias ibias mr_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr_2 mr_1 ibias mr_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr_3 mr_2 ibias mr_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr_4 mr_3 ibias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* vk precharge
* reset lifts vk to vddn, and the replica then pulls it down to its rest level within tens
* of microseconds. Charging C_K up from the reference alone takes over 0.5 ms at slow.
xmpre_1 vddn reset mpre_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpre_2 mpre_1 reset mpre_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpre_3 mpre_2 reset mpre_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpre_4 mpre_3 reset vk vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* edge-free spike end
* reset (VDDL level) holds mem low while vddn ramps and vk settles. A four-stack keeps
* its off current at fast near that of one MN_K unit.
xmrst_1 mem reset mrst_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrst_2 mrst_1 reset mrst_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrst_3 mrst_2 reset mrst_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrst_4 mrst_3 reset vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads (estimated)
cwmem mem vss 1f
cwout out vss 2f
cwoutb out_b vss 1f
cwsense sense vss 1f
cwvk vk vss 1f
cwk k vss 1f
cwkb kb vss 0.5f
cwhold hold vss 0.5f
cwib ibias vss 0.5f
.ends soma
