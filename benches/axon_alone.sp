axon_alone: soma-driven axon and three code-7 dendrites, steady firing, silence and a burst

.include cells/axon.spice
.include cells/dendrite.spice
.include cells/test_mux.spice
.include cells/soma.spice
.include cells/threshold_bank.spice
.include benches/bench_cells.spice

* input mirror that turns off for the silence and on again for the burst
* The control block writes the switching times into the DC sources at off and again, because
* ngspice does not re-arm the breakpoints of an altered pwl source. Each switch is a 10 us ramp.
.func ramp(t) {min(max(t / 10u, 0), 1)}
.subckt switched_source out rail vss off again iin=0.5n t_on=0
bref gate vss i = {iin} * (ramp(time - {t_on}) - ramp(time - v(off)) + ramp(time - v(again)))
xdiode gate gate rail rail sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout out gate rail rail sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends switched_source

.param t_release = 0.52m
.csparam supply = {vdd}
.csparam release = {t_release}

* supplies, VDDL first; soma, axon, dendrites and mux on their own meters
vvddl vddl 0 pwl(0 0 10u {vddl})
vvddn vddn 0 pwl(0 0 10u 0 20u {vdd})
vmeter_soma vddn vddn_soma 0
vmeter_axon vddn vddn_axon 0
vmeter_den vddn vddn_den 0
vmeter_mux vddn vddn_mux 0
vrail_in rail_in 0 pwl(0 0 10u 0 20u {vdd})

* soma at code 0 with 0.5 nA, held in reset until vk has settled
vinput_off input_off 0 1
vinput_again input_again 0 1
xin in_src rail_in 0 input_off input_again switched_source iin=0.5n t_on=20u
vmeter_in in_src mem 0
xbias ibias vddn_soma 0 bias_source
vreset reset_src 0 pwl(0 0 10u {vddl} {t_release} {vddl} {t_release+10n} 0)
rreset reset_src reset 1k
vlow low_src 0 0
rthr0 low_src thr0 1k
rthr1 low_src thr1 1k
rthr2 low_src thr2 1k
xsoma mem in in_b vk ibias reset vddn_soma 0 soma
xbank mem vk thr0 thr1 thr2 vddn_soma 0 threshold_bank

* normal mode: selects low, all weights at code 7
rsel_a low_src sel_a 1k
rsel_b low_src sel_b 1k
rsel_c low_src sel_c 1k
vcode code_src 0 pwl(0 0 10u 0 10.01u {vddl})
rwa0 code_src wa0 1k
rwa1 code_src wa1 1k
rwa2 code_src wa2 1k
rwb0 code_src wb0 1k
rwb1 code_src wb1 1k
rwb2 code_src wb2 1k
rwc0 code_src wc0 1k
rwc1 code_src wc1 1k
rwc2 code_src wc2 1k

* axon, its level-shifter load, dendrites and mux
xaxon in spike spike_b vp hold ibias vddn_axon 0 axon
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
save v(vp) v(in) v(vddn) v(xaxon.sense) i(vden_a) i(vmeter_axon) i(vmeter_den) i(vmeter_mux) i(vmeter_in)

* counts that time the run
let settle_spikes = 30
let window_periods = 16
let burst_spikes = 10
let gap = 0.5m
let silence = 40m

* Halt at every edge of the soma output. Phase 0 settles, 1 is the steady window, 2 the
* silence, 3 the burst and 4 the steady period after its tenth spike. In phases 0, 1 and 3
* limit is the cap on the gap between spikes, in phases 2 and 4 the end of the phase.
let half = supply / 2
let phase = 0
let spikes = 0
let high = 0
let window_start = 0
let window_middle = 0
let window_end = 0
let period = 0
let burst_start = 0
let burst_stop = 0
let limit = release + gap
stop when v(in) > $&half
stop when time > $&limit
* Limit the step to 5 us, which the silence allows and the spikes override.
tran 0.5u 1 0 5u
while phase lt 5
  let now = time[length(time)-1]
  let trace = v(in)
  let high_now = trace[length(trace)-1] gt half
  let rise = (high_now gt high) and (now gt release)
  let high = high_now
  if rise
    let spikes = spikes + 1
  end

  * stop a run whose neuron falls silent
  let counting = (phase eq 0) or (phase eq 1) or (phase eq 3)
  if counting
    if rise
      let limit = now + gap
    else
      if now ge limit
        echo "error: no spike in the $&gap s before $&now s in phase $&phase, so the run stops at its cap"
        quit 1
      end
    end
  end

  * open the window after the settle
  if (phase eq 0) and rise
    if spikes eq settle_spikes
      let window_start = now
      let spikes = 0
      let phase = 1
      echo "axon_alone: window opens after $&settle_spikes spikes at $&now s"
    end
  end

  * close it at a spike and switch the input off for the silence
  if (phase eq 1) and rise
    if spikes eq window_periods / 2
      let window_middle = now
    end
    if spikes eq window_periods
      let window_end = now
      let period = (window_end - window_start) / window_periods
      let burst_start = now + silence
      alter vinput_off dc = $&now
      alter vinput_again dc = $&burst_start
      let spikes = 0
      let limit = burst_start
      let phase = 2
      echo "axon_alone: window closes after $&window_periods periods at $&now s, input off"
    end
  end

  * count the burst from the end of the silence
  if phase eq 2
    if now ge burst_start
      echo "axon_alone: $&spikes spikes in the silence, input on again at $&now s"
      let spikes = 0
      let limit = now + gap
      let phase = 3
    end
  end

  * run one steady period past the last burst spike
  if (phase eq 3) and rise
    if spikes eq burst_spikes
      let burst_stop = now + period
      let limit = burst_stop
      let phase = 4
      echo "axon_alone: burst spike $&burst_spikes at $&now s"
    end
  end
  if phase eq 4
    if now ge burst_stop
      let phase = 5
    end
  end

  * re-arm on the other side of the edge
  if phase lt 5
    delete all
    if high
      stop when v(in) < $&half
    else
      stop when v(in) > $&half
    end
    stop when time > $&limit
    resume
  end
end

* steady firing over the window, in two halves
let spikes = window_periods
meas tran den_a_first avg i(vden_a) from=$&window_start to=$&window_middle
meas tran den_a_second avg i(vden_a) from=$&window_middle to=$&window_end
meas tran den_a_mean avg i(vden_a) from=$&window_start to=$&window_end
meas tran den_a_low min i(vden_a) from=$&window_start to=$&window_end
meas tran charge_axon integ i(vmeter_axon) from=$&window_start to=$&window_end
meas tran charge_den integ i(vmeter_den) from=$&window_start to=$&window_end
meas tran input_mean avg i(vmeter_in) from=$&window_start to=$&window_end
meas tran vp_final avg v(vp) from=$&window_start to=$&window_end
meas tran supply_mean avg v(vddn) from=$&window_start to=$&window_end

* settling of vp from the first spike after reset
meas tran first_spike when v(in)=half rise=1
let vp_near = vp_final + 0.005
meas tran vp_settle_at when v(vp)=vp_near fall=1 td=$&first_spike

* level at which the clamp comparator flips, read as vp falls after the first spike
meas tran level_at when v(xaxon.sense)=half rise=1 td=$&first_spike
meas tran vp_level find v(vp) at=$&level_at

* silence: the last millisecond before the burst
let silent_start = burst_start - 1m
meas tran den_a_silent avg i(vden_a) from=$&silent_start to=$&burst_start
meas tran vp_silent avg v(vp) from=$&silent_start to=$&burst_start
meas tran static_axon avg i(vmeter_axon) from=$&silent_start to=$&burst_start
meas tran static_den avg i(vmeter_den) from=$&silent_start to=$&burst_start
meas tran static_mux avg i(vmeter_mux) from=$&silent_start to=$&burst_start

* burst: from its first spike to one steady period after its tenth
meas tran burst_first when v(in)=half rise=1 td=$&burst_start
meas tran burst_tenth when v(in)=half rise=10 td=$&burst_start
let burst_end = burst_tenth + period
meas tran burst_charge integ i(vden_a) from=$&burst_first to=$&burst_end
meas tran first_fall when v(in)=half fall=1 td=$&burst_first
let clamp_seen = first_fall + period / 4
meas tran vp_clamp find v(vp) at=$&clamp_seen
meas tran den_a_clamp find i(vden_a) at=$&clamp_seen

* figures
let q_den_a_fc = den_a_mean * period * 1e15
let m3_mean_pa = den_a_mean * 4 / 7 * 1e12
let rate_khz = 1e-3 / period
let input_na = input_mean * 1e9
let settled_pct = 100 * abs(den_a_second - den_a_first) / den_a_mean
let vp_settle_us = (vp_settle_at - first_spike) * 1e6
let silent_pa = den_a_silent * 1e12
let energy_axon_fj = charge_axon * supply_mean / spikes * 1e15
let energy_den_fj = charge_den * supply_mean / spikes * 1e15
let burst_fc = (burst_charge - den_a_silent * (burst_end - burst_first)) * 1e15
let burst_rule_fc = 10 * q_den_a_fc
let burst_pct = 100 * burst_fc / burst_rule_fc
let vp_mv = vp_final * 1e3
let vp_silent_mv = vp_silent * 1e3
let vp_level_mv = vp_level * 1e3
let vp_clamp_mv = vp_clamp * 1e3
let clamp_share = den_a_clamp / den_a_low
let static_axon_pa = static_axon * 1e12
let static_den_pa = static_den * 1e12
let static_mux_pa = static_mux * 1e12

* withhold every figure when A's mean moves more than 2% between the window halves
if settled_pct gt 2
  echo "axon_alone: dendrite A is not settled, the window halves differ by $&settled_pct %"
  print settled_pct
else
  print rate_khz input_na q_den_a_fc m3_mean_pa settled_pct vp_settle_us vp_mv
  print silent_pa vp_silent_mv static_axon_pa static_den_pa static_mux_pa
  print energy_axon_fj energy_den_fj
  print vp_level_mv vp_clamp_mv clamp_share burst_fc burst_rule_fc burst_pct
end
.endc
.end
