* axon

.subckt axon in spike spike_b vp hold vddn vss

* Logic sizes: 0.3/0.5 PMOS and 0.15/0.13 NMOS, the least rest leakage of the lv devices
* that still switches a few fF within 0.5 us at tt. Devices that are off at rest are
* stacked NMOS or 0.3/1 PMOS, which halves the rest current of the axon (7 pA at tt).

* input inverter
xp_in n1 in vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_in_top n1 in n1_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_in_bottom n1_stack in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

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

* packet gate g2, high during a spike unless hold
* hold arrives at VDDL and overrides the PMOS, which conducts only during a spike in test mode.
xp_g2 g2 n1 vddn vddn sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_g2 g2 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_g2_hold g2 hold vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* reset gate r = not (in or g2)
* The reset of x opens before M2 closes and closes after M2 opens, so vp never sees vss.
xp_r_in rin in vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xp_r_g2 r g2 rin vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_r_in_top r in r_in_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_in_bottom r_in_stack in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_g2_top r g2 r_g2_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_r_g2_bottom r_g2_stack g2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* plate driver, falls one stage after g2 rises and rises one stage after it falls
xp_plate plate g2 vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_plate_top plate g2 plate_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_plate_bottom plate_stack g2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* packet capacitor, about 5 fF for 1.8 fC a packet at tt
* The packet is C_p (vp + vddn): x is reset to vss, joins vp, then the plate falls by vddn.
* This charge pump can take vp below vss, so the packet survives where M3 needs all of vddn.
xc_packet x plate cap_cmim w=1.8u l=1.8u

* M2 as a T-switch of minimum NMOS
* Node m is held at vddn between spikes, so M2 leaks into vp, never out of it.
xm2_vp vp g2 m vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xm2_mid m g2 m2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xm2_x m2 g2 x vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_m_keep m g2 vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_reset x r vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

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
cw_g2 g2 vss 0.8f
cw_r r vss 0.3f
cw_plate plate vss 0.5f
cw_x x vss 0.3f
cw_vp vp vss 5f

.ends axon
