* axon

.subckt axon in spike spike_b vp hold ibias vddn vss

* Logic devices are 0.15/0.13 NMOS and 0.3/0.5 PMOS unless noted. At slow a minimum NMOS
* carries only about 40 pA, so the packet path avoids NMOS stacks and large gates.

* input inverter, unstacked NMOS so that spike follows a slow-corner soma
xp_in n1 in vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_in n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* spike driver, loaded by a level-shifter input
xp_spike spike n1 vddn vddn sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_spike spike n1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* spike_b = nor(in, spike)
* spike_b must fall before spike rises and rise after it falls, because the level
* shifter's reset mirror fights its set device while both are high. An inverter of
* spike left them overlapping for about 0.2 us at tt, and the level shifter rang there.
xp_spike_b_in spike_b_top in vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xp_spike_b spike_b spike spike_b_top vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_spike_b_in_top spike_b in spike_b_in_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_spike_b_in_bottom spike_b_in_stack in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_spike_b_top spike_b spike spike_b_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_spike_b_bottom spike_b_stack spike vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* packet path input
* Pull-downs that are off at rest are two 0.18 um NMOS in series, which at slow carry twice
* a single minimum device and at fast leak half as much. Pull-ups are 0.5 um PMOS for the same reason.
xp_p1 p1 in vddn vddn sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_p1_top p1 in p1_stack vss sg13_lv_nmos w=0.15u l=0.18u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_p1_bottom p1_stack in vss vss sg13_lv_nmos w=0.15u l=0.18u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* packet gate g2, high during a spike unless hold
* hold arrives at VDDL and overrides the PMOS, which conducts only during a spike in test mode.
xp_g2 g2 p1 vddn vddn sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_g2 g2 p1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_g2_hold g2 hold vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* reset gate r = not (in or g2)
* The reset of x opens before M2 closes and closes after M2 opens, so vp never sees vss.
xp_r_in rin in vddn vddn sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_r_g2 r g2 rin vddn sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_in_top r in r_in_stack vss sg13_lv_nmos w=0.15u l=0.18u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_in_bottom r_in_stack in vss vss sg13_lv_nmos w=0.15u l=0.18u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_g2_top r g2 r_g2_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_g2_bottom r_g2_stack g2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* plate driver, falls one stage after g2 rises and rises one stage after it falls
* The pull-down carries C_p within a slow-corner spike. The pull-up is off only during a
* spike, so a short PMOS costs nothing at rest.
xp_plate plate g2 vddn vddn sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_plate_top plate g2 plate_stack vss sg13_lv_nmos w=0.3u l=0.18u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_plate_bottom plate_stack g2 vss vss sg13_lv_nmos w=0.3u l=0.18u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* packet capacitor, about 5 fF for 1.8 fC a packet at tt
* The packet is C_p (vp + vddn): x is reset to vss, joins vp, then the plate falls by vddn.
* This charge pump can take vp below vss, so the packet survives where M3 needs all of vddn.
xc_packet x plate cap_cmim w=1.8u l=1.8u

* M2 as a T-switch of minimum NMOS
* Node m is held at vddn between spikes, so M2 leaks into vp, never out of it. Once the
* plate has fallen, x sits below vp and M2 sees more than vddn of V_GS.
xm2_vp vp g2 m vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xm2_mid m g2 m2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xm2_x m2 g2 x vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_m_keep m g2 vddn vddn sg13_lv_pmos w=0.15u l=0.3u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* reset of x, on at rest
* Off only during a spike, so a 0.18 um length that is strong at slow costs little.
xn_reset x r vss vss sg13_lv_nmos w=0.15u l=0.18u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* clamp comparator
* Three units' worth of replica on vp against a 16-stack copy of the four-stack reference on
* ibias, so sense falls once a unit carries less than about a third of the copy current.
* The copy only loads ibias with gates.
xs_sense sense vp vddn vddn sg13_lv_pmos w=0.6u l=20u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xs_copy_1 sense ibias copy_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_2 copy_1 ibias copy_2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_3 copy_2 ibias copy_3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_4 copy_3 ibias copy_4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_5 copy_4 ibias copy_5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_6 copy_5 ibias copy_6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_7 copy_6 ibias copy_7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_8 copy_7 ibias copy_8 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_9 copy_8 ibias copy_9 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_10 copy_9 ibias copy_10 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_11 copy_10 ibias copy_11 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_12 copy_11 ibias copy_12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_13 copy_12 ibias copy_13 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_14 copy_13 ibias copy_14 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_15 copy_14 ibias copy_15 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xs_copy_16 copy_15 ibias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* above = not sense, above_b = sense buffered
* Long PMOS and stacked NMOS, because sense sits between the rails while vp is near the level.
xp_above above sense vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_above_top above sense above_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_above_bottom above_stack sense vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_above_b above_b above vddn vddn sg13_lv_pmos w=0.15u l=0.5u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_above_b above_b above vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* clamp gate g2c = nor(p1, above_b), also blocked by hold
xp_g2c_above g2c_top above_b vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xp_g2c_p1 g2c p1 g2c_top vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_g2c_p1 g2c p1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_g2c_above g2c above_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_g2c_hold g2c hold vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* clamp plate driver
* Both pull-down devices take g2c, so the pair is off as a stack whenever the clamp is idle.
* With the lower one on above, a silent axon at fast leaked 1.3 nA here instead of 0.5 nA.
* The pull-up is off only during a clamp spike.
xp_plate_c plate_c g2c vddn vddn sg13_lv_pmos w=0.6u l=0.3u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xn_plate_c plate_c g2c plate_c_stack vss sg13_lv_nmos w=0.6u l=0.25u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xn_plate_c_bottom plate_c_stack g2c vss vss sg13_lv_nmos w=0.6u l=0.25u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* clamp packet, drawn like the packet but only while vp is above the level
* About 40 fF, so each clamp packet moves vp by about 50 mV at tt.
xc_clamp xc plate_c cap_cmim w=5u l=5u
xmc_vp vp g2c mc vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmc_mid mc g2c mc2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmc_x mc2 g2c xc vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xp_mc_keep mc g2c vddn vddn sg13_lv_pmos w=0.15u l=0.3u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_reset_c xc r vss vss sg13_lv_nmos w=0.3u l=0.25u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* M3, four units of 0.2/20 um like the dendrite units
* 0.15 um wide units gave 5.3% weight sigma, so the units are 0.2 um wide (4 um2).
* The length keeps V_SG at 125 pA near 150 mV at fast and C_vp under 0.25 pF at tt.
xm3_0 vp vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xm3_1 vp vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xm3_2 vp vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u
xm3_3 vp vp vddn vddn sg13_lv_pmos w=0.2u l=20u as=0.07p ad=0.07p ps=1.1u pd=1.1u

* estimated wire loads
cw_n1 n1 vss 0.5f
cw_spike spike vss 1f
cw_spike_b spike_b vss 1f
cw_p1 p1 vss 0.3f
cw_g2 g2 vss 0.8f
cw_r r vss 0.3f
cw_plate plate vss 0.5f
cw_x x vss 0.3f
cw_sense sense vss 0.3f
cw_above above vss 0.3f
cw_above_b above_b vss 0.3f
cw_g2c g2c vss 0.5f
cw_plate_c plate_c vss 0.5f
cw_xc xc vss 0.3f
cw_ibias ibias vss 0.5f
cw_vp vp vss 5f

.ends axon
