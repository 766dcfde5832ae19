tsuru-dendrite crosstalk: A at 4 firing at 0.5 nA, B and C step from 0 to 7
.include benches/bench_cells.spice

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

* code lines through 1 kOhm, threshold 0, A at 4, normal mode
vlow low_src 0 0
vhigh high_src 0 pwl(0 0 10u 0 10.01u {vddl})
rthr0 low_src thr0 1k
rthr1 low_src thr1 1k
rthr2 low_src thr2 1k
rwa0 low_src wa0 1k
rwa1 low_src wa1 1k
rwa2 high_src wa2 1k
rsel_a low_src sel_a 1k
rsel_b low_src sel_b 1k
rsel_c low_src sel_c 1k

* code step of B and C
* The control block raises the DC request at a halt, and the bridges turn it into a 10 ns
* edge. An altered pwl source would not do, since ngspice steps over its new breakpoints.
vrequest request 0 0
.model step_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model step_out dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=10n t_fall=10n)
astep_in [request] [request_d] step_in
astep_out [request_d] [step_src] step_out
rwb0 step_src wb0 1k
rwb1 step_src wb1 1k
rwb2 step_src wb2 1k
rwc0 step_src wc0 1k
rwc1 step_src wc1 1k
rwc2 step_src wc2 1k

* reset holds the membranes low until vddn is up and vk has settled
vreset reset_src 0 pwl(0 0 10u {vddl} 80u {vddl} 80.01u 0)
rreset reset_src reset 1k
creset reset 0 10f

* test pins, tester disconnected
ctest_i test_i 0 1p
rtest_i test_i 0 10g
ctest_o test_o 0 1p
rtest_o test_o 0 10g

* neuron from its leaves, wired as the neuron cell, with the level shifter's input load alone
xsoma in out out_b vk ibias reset vddn 0 soma
xbank in vk thr0 thr1 thr2 vddn 0 threshold_bank
xaxon out spike spike_b vp hold ibias vddn 0 axon
xshift spike spike_b vddl 0 level_shifter_input
xden_a vp wa0 wa1 wa2 array_a vddn 0 dendrite
xden_b vp wb0 wb1 wb2 array_b vddn 0 dendrite
xden_c vp wc0 wc1 wc2 array_c vddn 0 dendrite
xmux array_a array_b array_c den_a den_b den_c vp test_i test_o sel_a sel_b sel_c hold
+ vddn vddl 0 test_mux

* next-stage loads, dendrite A metered
vmeter_a den_a mem_a 0
xload_a mem_a next_a reset rail_a 0 next_stage
xload_b den_b next_b reset rail_b 0 next_stage
xload_c den_c next_c reset rail_c 0 next_stage

.csparam supply={vdd}
.csparam logic={vddl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(next_a) v(wb0) i(vmeter_a)

* counts that time the run
let settle_spikes = 24
let step_settle_spikes = 16
let window_least = 12
let window_most = 120
let loads_needed = 4
let arm_most = 30
let gap = 0.5m

* Halt at every edge of the spike and of A's load. Phase 0 is the settle, 1 the window
* before the step, 2 the settle after it, 3 the settled window. A window closes at a spike
* after an even number of periods, once it holds at least loads_needed load spikes with
* the one just before it, or none at all when the load is silent.
let half = supply / 2
let phase = 0
let spikes = 0
let loads = 0
let periods = 0
let spike_high = 0
let load_high = 0
let armed = 0
let arm_periods = 0
let load_seen = 0
let step_at = 0
let step = 0
let before_open = 0
let before_close = 0
let before_periods = 0
let before_loads = 0
let settled_open = 0
let settled_close = 0
let settled_periods = 0
let settled_loads = 0
let limit = 100u + gap
stop when v(spike) > $&half
stop when time > $&limit
tran 50n 1 0 1u
while phase lt 4
  let now = time[length(time)-1]
  let trace = v(spike)
  let spike_now = trace[length(trace)-1] gt half
  let trace = v(next_a)
  let load_now = trace[length(trace)-1] gt half
  let spike_rise = spike_now gt spike_high
  let load_rise = load_now gt load_high
  let spike_high = spike_now
  let load_high = load_now

  * fail on a silent neuron
  if spike_rise
    let limit = now + gap
  else
    if now ge limit
      echo "error: no spike in the $&gap s before $&now s in phase $&phase, so the run stops at its cap"
      quit 1
    end
  end

  * count load spikes, and mark one for a window that waits for it
  if load_rise
    let loads = loads + 1
    let load_seen = 1
  end

  * step B and C half a period after the first window
  if step_at gt 0
    if now ge step_at
      alter vrequest dc = $&logic
      let step = now
      let step_at = 0
      let spikes = 0
      let phase = 2
      echo "crosstalk: B and C step to 7 at $&now s"
    end
  end

  if spike_rise
    let spikes = spikes + 1
    let periods = periods + 1

    * After its settle, a window waits for a load spike and opens at the next spike of the
    * neuron, so that its first load period begins just before it. A load silent for
    * arm_most periods opens it with no load spike.
    let settled = 0
    if phase eq 0
      let settled = spikes ge settle_spikes
    end
    if phase eq 2
      let settled = spikes ge step_settle_spikes
    end
    let opening = 0
    if settled
      if armed
        let arm_periods = arm_periods + 1
        let opening = load_seen or (arm_periods ge arm_most)
      else
        let armed = 1
        let arm_periods = 0
        let load_seen = 0
      end
    end
    if opening
      let phase = phase + 1
      let armed = 0
      let periods = 0
      let loads = load_seen
      if phase eq 1
        let before_open = now
      else
        let settled_open = now
      end
      echo "crosstalk: window $&phase opens after $&spikes spikes at $&now s"
    end

    * close a window
    let window = (phase eq 1) or (phase eq 3)
    if window and (opening eq 0)
      if periods ge window_most
        echo "error: $&loads load spikes in $&periods periods of window $&phase, so the run stops at its cap"
        quit 1
      end
      let closing = 0
      if periods ge window_least
        if periods eq 2 * floor(periods / 2)
          let closing = (loads eq 0) or (loads ge loads_needed)
        end
      end
      if closing
        echo "crosstalk: window $&phase closes after $&periods periods and $&loads load spikes at $&now s"
        if phase eq 1
          let before_close = now
          let before_periods = periods
          let before_loads = loads
          let step_at = now + (now - before_open) / periods / 2
          let phase = 1.5
        else
          let settled_close = now
          let settled_periods = periods
          let settled_loads = loads
          let phase = 4
        end
      end
    end
  end

  * re-arm on the other side of each edge
  if phase lt 4
    delete all
    if spike_high
      stop when v(spike) < $&half
    else
      stop when v(spike) > $&half
    end
    if load_high
      stop when v(next_a) < $&half
    else
      stop when v(next_a) > $&half
    end
    stop when time > $&limit
    if step_at gt 0
      stop when time > $&step_at
    end
    resume
  end
end

* window edges for the post script, in full precision
print supply > crosstalk_phases.txt
print logic >> crosstalk_phases.txt
print settle_spikes >> crosstalk_phases.txt
print step_settle_spikes >> crosstalk_phases.txt
print before_open >> crosstalk_phases.txt
print before_close >> crosstalk_phases.txt
print before_periods >> crosstalk_phases.txt
print before_loads >> crosstalk_phases.txt
print step >> crosstalk_phases.txt
print settled_open >> crosstalk_phases.txt
print settled_close >> crosstalk_phases.txt
print settled_periods >> crosstalk_phases.txt
print settled_loads >> crosstalk_phases.txt
wrdata crosstalk.data v(spike) v(next_a) v(wb0) i(vmeter_a)
.endc
.end
