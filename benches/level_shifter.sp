tsuru-dendrite level shifter driven by a soma through the axon, counter-input load
.include cells/soma.spice
.include cells/threshold_bank.spice
.include cells/axon.spice
.include cells/level_shifter.spice
.include benches/bench_cells.spice

* supplies ramp from 0 V, logic first
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 20u 0 30u {vdd})
vrail_in rail_in 0 pwl(0 0 20u 0 30u {vdd})
vload vload 0 pwl(0 0 10u {vddl})

* reset holds mem low for 0.5 ms after vddn is up, long enough for vk to settle at slow
vreset reset_src 0 pwl(0 0 10u {vddl} 530u {vddl} 530.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* code 7 through 1 kOhm, the shortest spikes
vcode code_src 0 pwl(0 0 10u 0 10.01u {vddl})
rthr0 code_src thr0 1k
rthr1 code_src thr1 1k
rthr2 code_src thr2 1k

* 0.9 nA from the bench mirror once reset is released, and the reference
xin in_src rail_in 0 input_source iin=0.9n tstart=530u
vmeter_in in_src mem 0
xbias ibias vddn 0 bias_source

* soma and bank
xsoma mem out out_b vk ibias reset vddn 0 soma
xbank mem vk thr0 thr1 thr2 vddn 0 threshold_bank

* axon, hold low through 1 kOhm
vhold hold_src 0 0
rhold hold_src hold 1k
chold hold 0 10f
xaxon out spike spike_b vp hold ibias vddn 0 axon

xdut spike spike_b spike_l vddl 0 level_shifter

* counter input: the clock inverter of sg13g2_dfrbp_1 on its own rail, and wire
xload_n load_out spike_l 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xload_p load_out spike_l vload vload sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
cwire_out spike_l 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(spike_b) v(spike_l) i(vvddl) i(vmeter_in) v(vddn) v(vddl)
tran 100n 1.5m 0 1u
wrdata level_shifter.data v(spike) v(spike_b) v(spike_l) i(vvddl) i(vmeter_in) v(vddn) v(vddl)
.endc
.end
