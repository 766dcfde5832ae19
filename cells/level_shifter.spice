* Level shifter, VDDN spike to VDDL

.subckt level_shifter in in_b out vddl vss

* Wilson mirror
* spike pulls mirror_out down, and wilson_out then charges at the current of the set device,
* so the core never draws more than its input device passes. spike_b pulls wilson_out down
* against the same mirror, which lifts mirror_out and cuts the Wilson device.
* Long input devices for their low threshold: 6 nA at 0.27 V at ss 0 C.
xmn_set mirror_out in vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Short and narrow to keep the load on spike_b small, so that spike_b falls before spike rises.
xmn_reset wilson_out in_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Leakage keeper: the set device's type and length at twice its width, so its off current
* holds wilson_out low at every corner while VDDL is up and both inputs sit at 0 V.
xmn_keep wilson_out vss vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Diode, mirror output and Wilson device, ratio 1: a higher ratio slows the set edge and
* raises the current that flows while spike and spike_b overlap.
xmp_diode diode diode vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_mirror mirror_out diode vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_wilson wilson_out mirror_out diode vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* level node
* spike pulls level down only once wilson_out has turned the pull-up off, so the two never
* fight for longer than the input edge. spike also falls before wilson_out does, which
* leaves level floating low for a few microseconds at slow.
* Stacked pull-up: wilson_out tops out 0.2 to 0.3 V below VDDL, and a single device leaked
* enough in that gap to lift the floating level into the first inverter's threshold.
xmp_lift_top lift_mid wilson_out vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_lift level wilson_out lift_mid vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Stacked long pull-down: a few nA at slow brings level to the trip, and the stack halves
* its leakage at fast, which the pull-up carries at rest.
xmn_level level in level_mid vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_level_bottom level_mid in vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pulsed helpers
* Each conducts from the moment first switches until second follows, so level snaps through
* the trip of the first inverter instead of crawling at the input current. Minimum devices
* swing level within that one inverter delay.
xmn_help_top level first help_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_help_bottom help_n second vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_help_bottom level first help_p vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_help_top help_p second vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first inverter, current-limited
* mirror_out falls before level does, so the pull-down is already cut when level starts to
* fall, and the long pull-up limits the crowbar while level rises slowly at reset.
xmp_first first level vddl vddl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_first first level first_cut vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Wide, because mirror_out only reaches about 0.45 V at tt when the spike ends.
xmn_first_cut first_cut mirror_out vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Holds first low by leakage while VDDL ramps and mirror_out is still at 0 V.
xmn_first_leak first_cut vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* second inverter, minimum devices into the output inverter and the coupling capacitor
xmp_second second first vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_second second first vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output inverter
* Minimum devices drive the flop clock pin and 5 fF of wire within 0.5 ns at slow.
xmp_out out second vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_out out second vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* power-up coupling
* level and second follow VDDL up while every device is still off, so out stays low.
xc_level level vddl cap_cmim w=1.2u l=1.2u
xc_second second vddl cap_cmim w=1.2u l=1.2u

* estimated wire loads
cw_mirror_out mirror_out vss 0.3f
cw_wilson_out wilson_out vss 0.3f
cw_level level vss 0.3f
cw_first first vss 0.3f
cw_second second vss 0.3f

.ends level_shifter
