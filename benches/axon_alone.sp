axon_alone: axon and three code-7 dendrites on a soma-like pulse train

.include cells/axon.spice
.include cells/dendrite.spice
.include cells/test_mux.spice

* supplies, VDDL first; axon, dendrites and mux on their own meters
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 10u 0 20u {vdd})
vmeter_axon vddn vddn_axon 0
vmeter_den vddn vddn_den 0
vmeter_mux vddn vddn_mux 0

* soma-like output: 3 us wide at 70 kHz from 30 us to 2.53 ms,
* then 40 ms of silence and a burst of ten spikes from 42.53 ms
* The 10 MOhm source stands for the soma's weak output inverter.
vsoma_run soma_run 0 pulse(0 {vdd} 30u 200n 200n 3u 14.2857u 175)
vsoma_burst soma_burst 0 pulse(0 {vdd} 42.53m 200n 200n 3u 14.2857u 10)
bsoma soma_src 0 v = max(v(soma_run), v(soma_burst))
rsoma soma_src in 10meg

* normal mode: selects low, all weights at code 7
rsel_a sel_a 0 1k
rsel_b sel_b 0 1k
rsel_c sel_c 0 1k
vcode code_src 0 pwl(0 0 10u {vddl})
rwa0 code_src wa0 1k
rwa1 code_src wa1 1k
rwa2 code_src wa2 1k
rwb0 code_src wb0 1k
rwb1 code_src wb1 1k
rwb2 code_src wb2 1k
rwc0 code_src wc0 1k
rwc1 code_src wc1 1k
rwc2 code_src wc2 1k

* blocks
xaxon in spike spike_b vp hold vddn_axon 0 axon
cls_spike spike 0 2f
cls_spike_b spike_b 0 2f
xden_a vp wa0 wa1 wa2 a_in vddn_den 0 dendrite
xden_b vp wb0 wb1 wb2 b_in vddn_den 0 dendrite
xden_c vp wc0 wc1 wc2 c_in vddn_den 0 dendrite
xmux a_in b_in c_in den_a den_b den_c vp test_i test_o sel_a sel_b sel_c hold vddn_mux vddl 0 test_mux

* next-stage membranes held near 0.1 V, each through its own current meter
vden_a den_a 0 0.1
vden_b den_b 0 0.1
vden_c den_c 0 0.1
vtest_i test_i 0 0
vtest_o test_o 0 0.1

.control
set num_threads=1
save v(vp) v(vddn) v(in) i(vden_a) i(vmeter_axon) i(vmeter_den) i(vmeter_mux)
tran 1u 42.7m 0 10u

* firing window from 1.5 ms after the train starts, 70 periods in two halves
let period = 14.2857u
meas tran den_a_first avg i(vden_a) from=1.53m to=2.03m
meas tran den_a_second avg i(vden_a) from=2.03m to=2.53m
meas tran den_a_mean avg i(vden_a) from=1.53m to=2.53m
meas tran charge_axon integ i(vmeter_axon) from=1.53m to=2.53m
meas tran charge_den integ i(vmeter_den) from=1.53m to=2.53m
meas tran vp_final avg v(vp) from=1.53m to=2.53m

* settling of vp after power-up with the train running
let vp_near = vp_final + 0.005
meas tran vp_settle_at when v(vp)=vp_near fall=1

* silent current after 40 ms without spikes
meas tran den_a_silent avg i(vden_a) from=41.5m to=42.5m
meas tran vp_silent avg v(vp) from=41.5m to=42.5m
meas tran static_axon avg i(vmeter_axon) from=41.5m to=42.5m
meas tran static_mux avg i(vmeter_mux) from=41.5m to=42.5m

* charge into A in the 140 us after the burst starts
meas tran burst_charge integ i(vden_a) from=42.53m to=42.67m
meas tran silent_charge integ i(vden_a) from=42.39m to=42.53m

* figures
meas tran supply avg v(vddn) from=1.53m to=2.53m
let spikes = 1m / period
let q_den_a_fc = den_a_mean * period * 1e15
let m3_mean_pa = den_a_mean * 4 / 7 * 1e12
let settled_pct = 100 * abs(den_a_second - den_a_first) / den_a_mean
let vp_settle_us = (vp_settle_at - 30u) * 1e6
let silent_pa = den_a_silent * 1e12
let energy_axon_fj = charge_axon * supply / spikes * 1e15
let energy_den_fj = charge_den * supply / spikes * 1e15
let burst_fc = (burst_charge - silent_charge) * 1e15
let burst_rule_fc = 10 * q_den_a_fc
let burst_pct = 100 * burst_fc / burst_rule_fc
let vp_mv = vp_final * 1e3
let static_axon_pa = static_axon * 1e12
let static_mux_pa = static_mux * 1e12
let vp_silent_mv = vp_silent * 1e3
* withhold every figure when A's mean moves more than 2% between the window halves
if settled_pct > 2
  echo "axon_alone: dendrite A is not settled, the window halves differ by $&settled_pct %"
  print settled_pct
else
  print q_den_a_fc m3_mean_pa settled_pct vp_settle_us silent_pa energy_axon_fj energy_den_fj
  print burst_fc burst_rule_fc burst_pct vp_mv vp_silent_mv static_axon_pa static_mux_pa
end
.endc
.end
