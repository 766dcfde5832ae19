tsuru-dendrite power: code 0, 0.5 nA, weights 7, routed counter idle as transistors
.include cells/neuron.spice
.include benches/bench_cells.spice
.include build/flow/spike_counter_routed.spice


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

* code lines through 1 kOhm, threshold 0, weights 7, normal mode
vlow low_src 0 0
vhigh high_src 0 pwl(0 0 10u 0 10.01u {vddl})
rthr0 low_src thr0 1k
rthr1 low_src thr1 1k
rthr2 low_src thr2 1k
rwa0 high_src wa0 1k
rwa1 high_src wa1 1k
rwa2 high_src wa2 1k
rwb0 high_src wb0 1k
rwb1 high_src wb1 1k
rwb2 high_src wb2 1k
rwc0 high_src wc0 1k
rwc1 high_src wc1 1k
rwc2 high_src wc2 1k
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

* next-stage loads, dendrite A metered
vmeter_a den_a mem_a 0
xload_a mem_a next_a reset rail_a 0 next_stage
xload_b den_b next_b reset rail_b 0 next_stage
xload_c den_c next_c reset rail_c 0 next_stage

* counter idle: clock stopped, window and shift low, out of reset
cspike_l spike_l 0 5f
vlow_l low_l 0 0
vrst rst_src 0 pwl(0 0 40u 0 40.01u {vddl})
rclk low_l clk 1k
rrst rst_src rst_n 1k
rwin low_l win 1k
rshift low_l shift 1k
cclk clk 0 10f
crst rst_n 0 10f
cwin win 0 10f
cshift shift 0 10f
xcount clk rst_n spike_l win shift sdo vddl 0 spike_counter
csdo sdo 0 5f

.csparam supply={vdd}

* The project's reltol of 1e-4. At 3e-4 this deck stopped with "timestep too small" at
* 0.31 ms (integration notes, "A failed Newton step is not recovered").

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.spike) i(vvddn) i(vvddl) v(vddn) v(vddl)

* Counts that time the run
let half = supply / 2
let settle_spikes = 16
let window_periods = 8
let gap = 1m

* Halt at every edge of the spike, and end a run with no spike for a gap
let spikes = 0
let spike_high = 0
let open = 0
let close = 0
let limit = 100u + gap
stop when v(xdut.spike) > $&half
stop when time > $&limit
tran 100n 100m 0 1u
while close eq 0
  let now = time[length(time)-1]
  if now ge limit
    echo "error: no spike in the $&gap s before $&now s, so the run stops at its cap"
    quit 1
  end
  let trace = v(xdut.spike)
  let spike_now = trace[length(trace)-1] gt half
  if spike_now gt spike_high
    let spikes = spikes + 1
    let limit = now + gap
    if spikes eq settle_spikes
      let open = now
    end
    if spikes eq settle_spikes + window_periods
      let close = now
    end
  end
  let spike_high = spike_now
  if close eq 0
    delete all
    if spike_high eq 1
      stop when v(xdut.spike) < $&half
    else
      stop when v(xdut.spike) > $&half
    end
    stop when time > $&limit
    resume
  end
end
echo "power: settled after $&settle_spikes spikes at $&open s, then $&window_periods periods to $&close s"

echo "settle_spikes $&settle_spikes" > power.phases
echo "periods $&window_periods" >> power.phases
echo "open $&open" >> power.phases
echo "close $&close" >> power.phases
wrdata power.data v(xdut.spike) i(vvddn) i(vvddl) v(vddn) v(vddl)
.endc
.end
