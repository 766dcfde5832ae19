tsuru-dendrite spikes: code 0, 0.5 nA, weights 7, counter co-simulated
.include cells/neuron.spice
.include benches/bench_cells.spice
.include benches/counter_cosim.spice

.model counter_bench_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/spike_counter_bench.vvp"]

.csparam supply={vdd}
.csparam logic={vddl}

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

* counter reset through 1 kOhm with 10 ns edges, and the sequence's two DC requests
* The co-simulated sequence runs the clock, window and shift-out inside the co-simulation
* once the control block raises clock_start, and idles with no clock until then.
cspike_l spike_l 0 5f
vrst rst_src 0 pwl(0 0 10u {vddl} 15u {vddl} 15.01u 0 40u 0 40.01u {vddl})
rrst rst_src rst_n 1k
crst rst_n 0 10f
vclock_start clock_start 0 0
vwindow_end window_end 0 0
rclock_start clock_start 0 1g
rwindow_end window_end 0 1g
xcount rst_n spike_l clock_start window_end vddl 0 counter_bench_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.spike) v(next_a) i(vvddn) i(vvddl) i(vmeter_a) i(vmeter_in) v(vddn) v(vddl)

* Counts that time the run. The settle is about five mirror time constants, which are five
* to eight spike periods at every corner. The window then holds whole load periods, and the
* counter counts over the same periods.
* At tt, the slowest to settle, dendrite A's halves agreed within 0.2% after 24 spikes.
let half = supply / 2
let settle_spikes = 24
let window_least = 12
let window_most = 60
let loads_needed = 4
let gap = 1m

* Halt at every edge of the spike and of dendrite A's load, and end a run with no spike for a gap
let spikes = 0
let loads = 0
let spike_high = 0
let load_high = 0
let open = 0
let close = 0
let last = 0
let period = 0
let start_at = 0
let limit = 100u + gap

* The counter's window opens ten clock cycles after clock_start and closes four falling
* edges after window_end. Each request waits so that its edge of the counter's window
* falls about half a neuron period after a spike: a spike's toggle reaches the counter a
* level-shifter delay and two clock cycles after it (about 5.6 us at slow), and the next
* spike is a period away.
let clock = 500n
let lead = 10 * clock
let close_lead = 4 * clock
stop when v(xdut.spike) > $&half
stop when time > $&limit
tran 50n 100m 0 1u
while close eq 0
  let now = time[length(time)-1]
  if now ge limit
    echo "error: no spike in the $&gap s before $&now s, so the run stops at its cap"
    quit 1
  end
  let trace = v(xdut.spike)
  let spike_now = trace[length(trace)-1] gt half
  let trace = v(next_a)
  let load_now = trace[length(trace)-1] gt half
  if load_now gt load_high
    let loads = loads + 1
  end
  if start_at gt 0
    if now ge start_at
      alter vclock_start dc = $&logic
      let start_at = 0
    end
  end
  if spike_now gt spike_high
    let spikes = spikes + 1
    let limit = now + gap
    let period = now - last
    let last = now
    let periods = spikes - settle_spikes
    if periods eq 0
      let open = now
      let loads = 0
      let start_at = now + period / 2 - lead
      if start_at le now
        alter vclock_start dc = $&logic
        let start_at = 0
      end
    end
    if periods ge window_most
      echo "error: $&loads load spikes in $&periods periods after the settle, so the run stops at its cap"
      quit 1
    end
    if periods ge window_least
      if loads ge loads_needed
        if periods eq 2 * floor(periods / 2)
          let close = now
        end
      end
    end
  end
  let spike_high = spike_now
  let load_high = load_now
  if close eq 0
    delete all
    if spike_high eq 1
      stop when v(xdut.spike) < $&half
    else
      stop when v(xdut.spike) > $&half
    end
    if load_high eq 1
      stop when v(next_a) < $&half
    else
      stop when v(next_a) > $&half
    end
    stop when time > $&limit
    if start_at gt 0
      stop when time > $&start_at
    end
    resume
  end
end
echo "spikes: settled after $&settle_spikes spikes at $&open s, then $&periods periods and $&loads load spikes to $&close s"

* Ask the counter to close its window half a period after this spike, four falling clock
* edges after the request, and run on through the shift-out: 4 + 6 + 12 cycles and a margin.
let request_at = close + period / 2 - close_lead
delete all
if request_at gt close
  stop when time > $&request_at
  resume
end
alter vwindow_end dc = $&logic
delete all
let finish = time[length(time)-1] + 30 * clock
stop when time > $&finish
resume

echo "settle_spikes $&settle_spikes" > spikes.phases
echo "periods $&periods" >> spikes.phases
echo "open $&open" >> spikes.phases
echo "close $&close" >> spikes.phases
wrdata spikes.data v(xdut.spike) v(next_a) i(vvddn) i(vvddl) i(vmeter_a) i(vmeter_in) v(vddn) v(vddl)
.endc
.end
