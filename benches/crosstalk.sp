tsuru-dendrite crosstalk: A at 4 firing at 0.5 nA, B and C step from 0 to 7
.include cells/neuron.spice
.include benches/bench_cells.spice

.param t_step=2.4m t_stop=4.8m
* At 0.27 V the rate is near 10 kHz and the load on A fires about every 1.4 ms, so each
* window, which holds three whole load periods where the load fires, needs about 4.5 ms
* after the 2 ms settle.
.param t_step_run={vdd < 0.285 ? 8.0m : t_step}
.param t_stop_run={vdd < 0.285 ? 16.5m : t_stop}

* supplies, logic first
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 20u 0 30u {vdd})
vrail_in rail_in 0 pwl(0 0 20u 0 30u {vdd})
vrail_a rail_a 0 pwl(0 0 20u 0 30u {vdd})
vrail_b rail_b 0 pwl(0 0 20u 0 30u {vdd})
vrail_c rail_c 0 pwl(0 0 20u 0 30u {vdd})

* input and reference
xin in_src rail_in 0 input_source iin=0.5n tstart=100u
vmeter_in in_src in 0
xbias ibias vddn 0 bias_source

* code lines through 1 kOhm, threshold 0, A at 4, B and C step to 7, normal mode
vlow low_src 0 0
vhigh high_src 0 pwl(0 0 10u 0 10.01u {vddl})
rthr0 low_src thr0 1k
rthr1 low_src thr1 1k
rthr2 low_src thr2 1k
vstep step_src 0 pwl(0 0 {t_step_run} 0 {t_step_run+10n} {vddl})
rwa0 low_src wa0 1k
rwa1 low_src wa1 1k
rwa2 high_src wa2 1k
rwb0 step_src wb0 1k
rwb1 step_src wb1 1k
rwb2 step_src wb2 1k
rwc0 step_src wc0 1k
rwc1 step_src wc1 1k
rwc2 step_src wc2 1k
rsel_a low_src sel_a 1k
rsel_b low_src sel_b 1k
rsel_c low_src sel_c 1k

* reset holds the membranes low until vddn is up and vk has settled
vreset reset_src 0 pwl(0 0 10u {vddl} 80u {vddl} 80.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* test pins, tester disconnected
ctest_i test_i 0 1p
rtest_i test_i 0 10g
ctest_o test_o 0 1p
rtest_o test_o 0 10g

xdut in ibias den_a den_b den_c test_i test_o spike_l thr0 thr1 thr2
+ wa0 wa1 wa2 wb0 wb1 wb2 wc0 wc1 wc2 sel_a sel_b sel_c reset vddn vddl 0 neuron
cspike_l spike_l 0 5f

* next-stage loads, dendrite A metered
vmeter_a den_a mem_a 0
xload_a mem_a next_a reset rail_a 0 next_stage
xload_b den_b next_b reset rail_b 0 next_stage
xload_c den_c next_c reset rail_c 0 next_stage

.csparam stop_run={t_stop_run}
* The project's reltol of 1e-4: at 3e-4 the deck stopped with "timestep too small" at every
* corner, also with a 200 ns step limit (integration notes, "A failed Newton step is not recovered").

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.spike) v(next_a) v(wb0) i(vmeter_a) v(vddn) v(vddl)
tran 100n $&stop_run 0 1u
wrdata crosstalk.data v(xdut.spike) v(next_a) v(wb0) i(vmeter_a) v(vddn) v(vddl)
.endc
.end
