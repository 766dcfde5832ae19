* Spike counter, RTL co-simulated through d_cosim

* The deck defines the d_cosim models counter_rtl and counter_bench_rtl, since only the
* deck knows the project root:
*   .model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/spike_counter.vvp"]
*   .model counter_bench_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/spike_counter_bench.vvp"]

* Sample the VDDL lines at exactly half the supply, with no band between 0 and 1. A time
* point inside a band made the bridge send X, and a clock edge that went 0, X, 1 across two
* Icarus ticks clocked the RTL twice, so the shift-out ran one clock early.
.model counter_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n)
* A 10 ns edge keeps the analog steps around each sdo event from being rejected; with 1 ns
* edges a rejected step sent Icarus back in time (time reversal) during the shift-out.
.model counter_out dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=10n t_fall=10n)

* Filter every line through an inertial buffer. Without it, a bridge event from
* a rejected analog step reached Icarus as a 20 ps pulse and toggled the spike
* flop twice, so one spike in thirteen was lost.
.model counter_filter d_buffer(rise_delay=1n fall_delay=1n inertial_delay=true)

.subckt counter_cosim clk rst_n spike win shift sdo vddl vss
ain [clk rst_n spike win shift] [clk_a rst_n_a spike_a win_a shift_a] counter_in
afilter_clk clk_a clk_d counter_filter
afilter_rst rst_n_a rst_n_d counter_filter
afilter_spike spike_a spike_d counter_filter
afilter_win win_a win_d counter_filter
afilter_shift shift_a shift_d counter_filter
acounter [clk_d rst_n_d spike_d win_d shift_d] [sdo_d] counter_rtl
aout [sdo_d] [sdo_src] counter_out

* output stage of the flop driving the pin
rout sdo_src sdo 1k
cout sdo vss 10f
.ends

* Counter with the bench's clock, window and shift sequence
* clock_start and window_end are DC requests that the deck's control block raises at a
* halt. The clock, window and shift lines and sdo stay inside the co-simulation, which
* writes the window's edges and the shifted-out bits to counter_bench.txt. Carried out
* through bridges, every clock edge truncated an analog step, cost about 80 time points
* and at times sent Icarus back in time when the shortened step was rejected.
.subckt counter_bench_cosim rst_n spike clock_start window_end vddl vss
ain [rst_n spike clock_start window_end] [rst_n_a spike_a start_a end_a] counter_in
afilter_rst rst_n_a rst_n_d counter_filter
afilter_spike spike_a spike_d counter_filter
acounter [rst_n_d spike_d start_a end_a] NULL counter_bench_rtl
.ends
