tsuru-dendrite level shifter driven by the axon, counter-input load
.include cells/level_shifter.spice
.include cells/axon.spice

* supplies ramp from 0 V, logic first
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 20u 0 30u {vdd})
vload vload 0 pwl(0 0 10u {vddl})

* inverted soma pulses at VDDN, 3 us wide, at 100 us and 120 us
vpulse_b pulse_b 0 pwl(0 0 20u 0 30u {vdd} 100u {vdd} 100.02u 0 103u 0 103.02u {vdd}
+ 120u {vdd} 120.02u 0 123u 0 123.02u {vdd})

* soma-like output inverter driving the axon, which drives the level shifter
xdrv_p soma_out pulse_b vddn vddn sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xdrv_n soma_out pulse_b 0 0 sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
vhold hold_src 0 0
rhold hold_src hold 1k
chold hold 0 10f
xaxon soma_out spike spike_b vp hold vddn 0 axon

xdut spike spike_b spike_l vddl 0 level_shifter

* counter input: the flop clock inverter of sg13g2_dfrbp_1 on its own rail, and wire
xload_n load_out spike_l 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xload_p load_out spike_l vload vload sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
cwire_out spike_l 0 5f

.csparam supply_n={vdd}
.csparam supply_l={vddl}

.control
set num_threads=1
save v(spike) v(spike_l) i(vvddl)
tran 5n 130u

let half_n = supply_n / 2
let half_l = supply_l / 2
let low_l = supply_l * 0.1
let high_l = supply_l * 0.9

* power-up: highest level of the spike line once VDDL is up, and during its ramp
meas tran startup_peak max v(spike_l) from=10u to=95u
meas tran ramp_peak max v(spike_l) from=0 to=10u

* second pulse: delay from the input's midpoint and output edges
meas tran t_in when v(spike)=$&half_n rise=1 from=115u
meas tran t_out when v(spike_l)=$&half_l rise=1 from=115u
meas tran t_r10 when v(spike_l)=$&low_l rise=1 from=115u
meas tran t_r90 when v(spike_l)=$&high_l rise=1 from=115u
meas tran t_f90 when v(spike_l)=$&high_l fall=1 from=115u
meas tran t_f10 when v(spike_l)=$&low_l fall=1 from=115u

* rest current, and charge over the second pulse's 10 us period
meas tran i_rest avg i(vvddl) from=80u to=98u
meas tran q_period integ i(vvddl) from=118u to=128u

let delay_us = (t_out - t_in) * 1e6
let edge_ns = (t_r90 - t_r10) * 1e9
let fall_ns = (t_f10 - t_f90) * 1e9
let energy_fj = -(q_period - i_rest * 10u) * supply_l * 1e15
let static_pa = -i_rest * 1e12
let startup_pct = startup_peak / supply_l * 100
let startup_ramp_pct = ramp_peak / supply_l * 100
echo "delay_us = $&delay_us"
echo "edge_ns = $&edge_ns"
echo "fall_ns = $&fall_ns"
echo "energy_fj = $&energy_fj"
echo "static_pa = $&static_pa"
echo "startup_pct = $&startup_pct"
echo "startup_ramp_pct = $&startup_ramp_pct"
.endc
.end
