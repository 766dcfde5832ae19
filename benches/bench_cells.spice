* bench cells

* input mirror
* Narrow, long PMOS pair on its own rail, 16 pA at zero input at fast (a 1/1 um pair leaks 93 pA).
* The ideal reference pulls the diode gate below vss where it must, so 0.9 nA still flows at slow.
* The reference ramps up from tstart, never before the rail, and down from tstop.
.subckt input_source out rail vss iin=0.5n tramp=10u tstart=0 tstop=1
iref gate vss pwl(0 0 {tstart} 0 {tstart+tramp} {iin} {tstop} {iin} {tstop+tramp} 0)
xdiode gate gate rail rail sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout out gate rail rail sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The ideal reference drives only two gates, so the gate gets its wire capacitance.
cgate gate rail 10f
.ends input_source

* bias reference
* 40 pA into ibias from a PMOS mirror on vddn, long enough to stay saturated with the replica near 0.12 V
.subckt bias_source out vddn vss iref=40p tramp=10u
iref gate vss pwl(0 0 {tramp} {iref})
xdiode gate gate vddn vddn sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout out gate vddn vddn sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bias_source

* next-stage load
* A soma and its bank at code 0 with its own bias, all on rail, sharing the neuron's reset
.subckt next_stage mem out reset rail vss
xsoma mem out out_b vk ibias reset rail vss soma
xbank mem vk vss vss vss rail vss threshold_bank
xbias ibias rail vss bias_source
cwaxon out vss 2f
cwaxonb out_b vss 2f
.ends next_stage

* level-shifter input load
* Stands in for the level shifter where a bench needs the axon but not spike_l. It holds the
* four shifter devices whose gates sit on spike and spike_b, copied from the cell, so the axon
* drives the same gate load. Their drains rest where the idle shifter holds them: level at VDDL,
* wilson_out at vss, the stack node between the level pull-downs floating as in the cell, and
* mirror_out, which rests 0.3 V below VDDL, on VDDL. The shifter's nodes do not swing here, so
* the spike edges miss the Miller charge of the set devices.
.subckt level_shifter_input in in_b vddl vss
xmn_set vddl in vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_reset vss in_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_level vddl in level_mid vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_level_bottom level_mid in vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends level_shifter_input
