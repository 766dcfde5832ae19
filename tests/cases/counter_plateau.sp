tsuru-dendrite counter plateau: five spikes read out through d_cosim, one shift clock edge pausing below half VDDL
.include benches/counter_cosim.spice
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/spike_counter.vvp"]

vvddl vddl 0 pwl(0 0 10u {vddl})

* reset pulse once VDDL is up
vrst_src rst_src 0 pwl(0 0 12u 0 12.01u {vddl} 14u {vddl} 14.01u 0 16u 0 16.01u {vddl})

* 2 MHz clock, rising at every multiple of 500 ns
* The rising edge at 33.5 us (the second shift edge) holds 0.5 mV below half VDDL for 30 ns.
* A bridge with an undefined band sends 0, X, 1 there and clocks the RTL twice.
vclk_pulse clk_mid 0 pulse(0 {vddl} 0 10n 10n 240n 500n)
vclk_pause clk_src clk_mid pwl(0 0 33.5u 0 33.505u -0.0005 33.51u {-0.5*vddl-0.0005} 33.535u {-0.5*vddl-0.0005} 33.54u 0)

* window and shift on falling clock edges, five spikes of 1 us inside the window
vwin_src win_src 0 pwl(0 0 20.25u 0 20.26u {vddl} 30.25u {vddl} 30.26u 0)
vshift_src shift_src 0 pwl(0 0 32.75u 0 32.76u {vddl} 38.75u {vddl} 38.76u 0)
vspike_src spike_src 0 pulse(0 {vddl} 21u 10n 10n 1u 2u 5)

* tester lines through 1 kOhm with 10 fF of pin
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rwin win_src win 1k
rshift shift_src shift 1k
rspike spike_src spike 1k
cclk clk 0 10f
crst rst_n 0 10f
cwin win 0 10f
cshift shift 0 10f
cspike spike 0 10f

xcounter clk rst_n spike win shift sdo vddl 0 counter_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(win) v(shift) v(sdo) v(spike) v(vddl)
tran 5n 40u
wrdata counter_plateau.data v(clk) v(win) v(shift) v(sdo) v(spike) v(vddl)
.endc
.end
